import math
import re
from pathlib import Path

K_BOLTZMANN = 1.380649e-23  # J/K


def _positive(**values):
    for name, v in values.items():
        if not v > 0:  # also rejects NaN
            raise ValueError(f"{name} must be positive, got {v!r}")


def _db(power):
    return 10.0 * math.log10(power) if power > 0 else -math.inf


# (1) SNR = -20 log10(2 pi f dtau)
def snr_db(f_hz, jitter_s):
    _positive(f_hz=f_hz, jitter_s=jitter_s)
    return -20.0 * math.log10(2.0 * math.pi * f_hz * jitter_s)


def max_jitter_s(f_hz, snr_db):
    _positive(f_hz=f_hz)
    return 10.0 ** (-snr_db / 20.0) / (2.0 * math.pi * f_hz)


# (2) dtau_cc = df / f0^1.5 * 10^(L/20)
def jitter_cc_s(df_hz, f0_hz, l_dbc):
    _positive(df_hz=df_hz, f0_hz=f0_hz)
    return df_hz / f0_hz ** 1.5 * 10.0 ** (l_dbc / 20.0)


def l_from_jitter_dbc(df_hz, f0_hz, jitter_s):
    _positive(df_hz=df_hz, f0_hz=f0_hz, jitter_s=jitter_s)
    return 20.0 * math.log10(jitter_s * f0_hz ** 1.5 / df_hz)


# (3) f0 = 0.8 I / (4 C VC)
def f0_eq3(i_a, c_f, vc_v):
    _positive(i_a=i_a, c_f=c_f, vc_v=vc_v)
    return 0.8 * i_a / (4.0 * c_f * vc_v)


def c_eq3(f0_hz, i_a, vc_v):
    _positive(f0_hz=f0_hz, i_a=i_a, vc_v=vc_v)
    return 0.8 * i_a / (4.0 * f0_hz * vc_v)


def vc_eq3(f0_hz, i_a, c_f):
    _positive(f0_hz=f0_hz, i_a=i_a, c_f=c_f)
    return 0.8 * i_a / (4.0 * f0_hz * c_f)


# (4) IREF = 2 / (un Cox (W/L)10 R^2) * (1 - 1/sqrt(K))^2
def _check_k(k):
    if not k > 1:
        raise ValueError(f"K must be > 1, got {k!r}")


def iref_eq4(un_cox, w_over_l, r_ohm, k):
    _positive(un_cox=un_cox, w_over_l=w_over_l, r_ohm=r_ohm)
    _check_k(k)
    return 2.0 / (un_cox * w_over_l * r_ohm ** 2) * (1.0 - 1.0 / math.sqrt(k)) ** 2


def r_eq4(iref_a, un_cox, w_over_l, k):
    _positive(iref_a=iref_a, un_cox=un_cox, w_over_l=w_over_l)
    _check_k(k)
    return math.sqrt(2.0 / (un_cox * w_over_l * iref_a)) * (1.0 - 1.0 / math.sqrt(k))


# (5) in^2/df = 4 k T (2/3) u Cox (W/L) VOD
def white_density_eq5(temp_k, u_cox, w_over_l, vod_v):
    _positive(temp_k=temp_k, u_cox=u_cox, w_over_l=w_over_l, vod_v=vod_v)
    return 4.0 * K_BOLTZMANN * temp_k * (2.0 / 3.0) * u_cox * w_over_l * vod_v


# (6) L = 10 log10( sum(Grms^2 in2) / (8 pi^2 df^2) + sum(Gdc^2 in2 f1f) / (16 pi^3 df^3) )
def phase_noise_eq6(devices, df_hz):
    """devices: mapping name -> mapping with gamma_rms, gamma_dc (rad/C), in2 (A^2/Hz),
    f1f (Hz); extra keys are ignored. Returns {"lw", "lf", "l", "devices"} in dBc/Hz,
    where "devices" maps name -> {"lw", "lf", "l", "share"} (share in percent of total).
    """
    _positive(df_hz=df_hz)
    if not devices:
        raise ValueError("no devices given")
    kw = 1.0 / (8.0 * math.pi ** 2 * df_hz ** 2)
    kf = 1.0 / (16.0 * math.pi ** 3 * df_hz ** 3)
    parts = {}
    for name, d in devices.items():
        _positive(**{f"{name} in2": d["in2"], f"{name} f1f": d["f1f"]})
        parts[name] = (kw * d["gamma_rms"] ** 2 * d["in2"],
                       kf * d["gamma_dc"] ** 2 * d["in2"] * d["f1f"])
    pw = sum(w for w, _ in parts.values())
    pf = sum(f for _, f in parts.values())
    total = pw + pf
    if not total > 0:
        raise ValueError("total phase noise power is zero")
    per = {name: {"lw": _db(w), "lf": _db(f), "l": _db(w + f), "share": 100.0 * (w + f) / total}
           for name, (w, f) in parts.items()}
    return {"lw": _db(pw), "lf": _db(pf), "l": _db(total), "devices": per}


def dominant_device(values):
    """Name with the largest value (e.g. {name: share}); ValueError if empty or tied."""
    if not values:
        raise ValueError("no values given")
    ranked = sorted(values.items(), key=lambda kv: kv[1], reverse=True)
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise ValueError(f"tie for the largest value between {ranked[0][0]} and {ranked[1][0]}")
    return ranked[0][0]


# PAPER TABLES
# The text extraction writes U+FFFD for a multiplication or a minus sign, and "l" for micro.
_MINUS = "[-\u2212\ufffd]"
_DEC = rf"{_MINUS}?\d+(?:\.\d+)?"
_SCI = rf"{_MINUS}?\d+(?:\.\d+)?\s*[\ufffd\u00d7x*]\s*10{_MINUS}?\d+"
_ROW2 = re.compile(rf"M(\d+)\s+({_SCI})\s+({_SCI})\s+({_SCI})\s+({_SCI})"
                   rf"\s+({_DEC})\s+({_DEC})\s+({_DEC})\s+\((\d+(?:\.\d+)?)\s*%\)")
_ROW1 = re.compile(rf"\[(\d+)\]\s+({_DEC})\s*(Hz|kHz|MHz)\s+({_DEC})\s+({_DEC})"
                   r"\s+(\d+(?:\.\d+)?)\s*(s|ms|ls|us|\u00b5s|\u03bcs|ns|ps)")
_HZ = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6}
_SEC = {"s": 1.0, "ms": 1e-3, "ls": 1e-6, "us": 1e-6, "\u00b5s": 1e-6, "\u03bcs": 1e-6,
        "ns": 1e-9, "ps": 1e-12}
DEVICES = tuple(f"M{i}" for i in range(1, 10))


def _dec(s):
    return float(re.sub(_MINUS, "-", s))


def _sci(s):
    m = re.fullmatch(rf"({_DEC})\s*[\ufffd\u00d7x*]\s*10({_MINUS}?\d+)", s)
    return float(re.sub(_MINUS, "-", f"{m.group(1)}e{m.group(2)}"))


def _table_rows(text, number, header_re, row_start_re):
    """Lines of the rows of table `number`: after the caption 'Table n ...', the header
    (found within 8 non-blank lines), up to the first non-blank line not starting a row."""
    for cap in re.finditer(rf"^Table {number}\b.*$", text, re.M):
        lines = [ln.strip() for ln in text[cap.end():].splitlines() if ln.strip()]
        for i, line in enumerate(lines[:8]):
            if re.search(header_re, line):
                rows = []
                for ln in lines[i + 1:]:
                    if not re.match(row_start_re, ln):
                        break
                    rows.append(ln)
                return rows
    raise ValueError(f"Table {number} not found (no caption followed by its header)")


def parse_table1(text):
    """Table 1 -> list of 3 dicts: reference, f0_hz, bwin_hz, snr_db, dtau_max_s."""
    rows = []
    for line in _table_rows(text, 1, r"^References\b.*SNR", r"\["):
        m = _ROW1.fullmatch(line)
        if not m:
            raise ValueError(f"Table 1: cannot parse row {line!r}")
        ref, f0, fu, bw, snr, tau, tu = m.groups()
        rows.append({"reference": f"[{ref}]", "f0_hz": _dec(f0) * _HZ[fu],
                     "bwin_hz": _dec(bw), "snr_db": _dec(snr), "dtau_max_s": float(tau) * _SEC[tu]})
    if len(rows) != 3:
        raise ValueError(f"Table 1: expected 3 rows, found {len(rows)}")
    return rows


def parse_table2(text):
    """Table 2 -> dict M1..M9 -> gamma_rms, gamma_dc (rad/C), in2 (A^2/Hz), f1f (Hz),
    lw, lf, l (dBc/Hz at 1 MHz), share (%)."""
    table = {}
    for line in _table_rows(text, 2, r"rad/C", r"M\d"):
        m = _ROW2.fullmatch(line)
        if not m:
            raise ValueError(f"Table 2: cannot parse row {line!r}")
        name = f"M{m.group(1)}"
        if name in table:
            raise ValueError(f"Table 2: duplicate row {name}")
        g = m.groups()
        table[name] = {"gamma_rms": _sci(g[1]), "gamma_dc": _sci(g[2]), "in2": _sci(g[3]),
                       "f1f": _sci(g[4]), "lw": _dec(g[5]), "lf": _dec(g[6]), "l": _dec(g[7]),
                       "share": float(g[8])}
    missing = [d for d in DEVICES if d not in table]
    extra = [d for d in table if d not in DEVICES]
    if missing or extra:
        raise ValueError(f"Table 2: missing rows {missing}, unexpected rows {extra}")
    for name, row in table.items():
        for key in ("gamma_rms", "in2", "f1f"):
            if not row[key] > 0:
                raise ValueError(f"Table 2: {name} {key} must be positive, got {row[key]}")
    return {d: table[d] for d in DEVICES}


def read_paper(path):
    """Both tables from the paper text file; FileNotFoundError if absent, ValueError if
    a table, row or number is missing or unreadable."""
    text = Path(path).read_text(encoding="utf-8")
    return {"table1": parse_table1(text), "table2": parse_table2(text)}
