import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from sentick.layout.drawing import argument, build  # noqa: E402
from sentick.layout.floorplan import LAYERS, mvb_plan  # noqa: E402

build("mvb", mvb_plan, LAYERS, argument("design", globals()), argument("out", globals()))
