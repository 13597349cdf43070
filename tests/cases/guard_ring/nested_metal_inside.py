import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout, top = draw.start()
device = draw.place(layout, top, "nmos", 0, 0)
inner = draw.ring(layout, top, device, metal_gap=0.22)
draw.ring(layout, top, inner, contacts=False)
draw.write(layout, out)
