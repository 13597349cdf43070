import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout, top = draw.start()
device = draw.place(layout, top, "nmos", 0, 0)
draw.ring(layout, top, device)
draw.write(layout, out)

# cut the stream in half, as a write that stopped early would
with open(out, "r+b") as stream:
    stream.truncate(os.path.getsize(out) // 2)
