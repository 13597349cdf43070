import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout, top = draw.start()
device = draw.place(layout, top, "pmos", 0, 0, ng="1")
draw.ring(layout, top, device)
draw.write(layout, out)
