PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN := designs/fref2m.json
SPEC := specs/fref2m.toml

.PHONY: venv views update-views size test signoff demo clean

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# VIEWS
# Every netlist, bench and layout from the design record, into build/.
views: venv
	$(PY) -m sentick netlist $(DESIGN) --out build/cells
	$(PY) -m sentick bench $(DESIGN) --out build/benches
	$(PY) -m sentick layout $(DESIGN) --out build/gds

# The committed views are copies of the built ones, held equal by signoff's rebuilt check.
update-views: views
	cp build/cells/mvb.spice build/cells/ptat.spice build/cells/cmp.spice build/cells/fref2m.spice cells/
	cp build/benches/core.sp build/benches/held.sp build/benches/trim.sp build/benches/bias.sp benches/
	cp build/benches/clock.sp build/benches/startup.sp build/benches/supply.sp build/benches/release.sp benches/

size: venv
	$(PY) -m sentick size $(SPEC) --out $(DESIGN) --work build/size

# GM/ID TABLES
.PHONY: gmid
gmid: venv
	$(PY) -m sentick.gmid --out sentick/gmid

test: venv
	$(PY) -m pytest -q tests

signoff: views
	signoff run signoff/fref2m.toml

demo: venv
	$(PY) -m sentick size $(SPEC) --out build/demo/fref2m.json --work build/demo/work
	$(PY) -m sentick netlist build/demo/fref2m.json --out build/demo/cells
	$(PY) -m sentick layout build/demo/fref2m.json --out build/demo/gds
	$(PY) -m sentick sim build/demo/fref2m.json --corner tt
	$(PY) -m sentick block build/demo/fref2m.json --corner tt

clean:
	rm -rf build
