import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from sentick.layout.drawing import argument, build  # noqa: E402
from sentick.layout.ptat_plan import LAYERS, ptat_plan  # noqa: E402

build("ptat", ptat_plan, LAYERS, argument("design", globals()), argument("out", globals()))
