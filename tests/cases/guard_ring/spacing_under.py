import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout, top = draw.start()
device = draw.place(layout, top, "nmos", 0, 0)
# 0.02 um under the 0.68 um limit
draw.ring(layout, top, device, spacing=0.66)
draw.write(layout, out)
