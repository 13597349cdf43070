import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout, top = draw.start()
device = draw.place(layout, top, "nmos", 0, 0)
draw.ring(layout, top, device, metal_offset=0.24)
draw.write(layout, out)
