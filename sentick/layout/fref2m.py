import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from sentick.layout.drawing import argument, build  # noqa: E402
from sentick.layout.fref2m_plan import LAYERS, fref2m_plan  # noqa: E402

build("fref2m", fref2m_plan, LAYERS, argument("design", globals()), argument("out", globals()))
