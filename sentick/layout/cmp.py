import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from sentick.layout.cmp_plan import cmp_plan  # noqa: E402
from sentick.layout.drawing import argument, build  # noqa: E402
from sentick.layout.floorplan import LAYERS  # noqa: E402

build("cmp", cmp_plan, LAYERS, argument("design", globals()), argument("out", globals()))
