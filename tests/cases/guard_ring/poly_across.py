import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout, top = draw.start()
device = draw.place(layout, top, "nmos", 0, 0)
draw.ring(layout, top, device, poly_across=0.3)
draw.write(layout, out)
