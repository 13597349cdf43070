import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# the Metal1 loop misses the contacts, and each contact gets a Metal1 island of its own
layout, top = draw.start()
device = draw.place(layout, top, "nmos", 0, 0)
draw.ring(layout, top, device, metal_offset=0.24)
contacts = pya.Region(top.shapes(layout.layer(*draw.cont_layer)))
top.shapes(layout.layer(*draw.metal1_layer)).insert(contacts.sized(round(0.01 / layout.dbu)))
draw.write(layout, out)
