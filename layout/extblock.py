# Add EXTBlock (111/0) over the rppd segments, which Magic leaves out
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
x0, y0, x1, y1 = (float(value) for value in box.split(","))
top.shapes(layout.layer(111, 0)).insert(pya.DBox(x0, y0, x1, y1))
layout.write(gds)
