# Added to the kit's KLayout LVS deck for make klvs and layout/extract.py.
# The deck names the nets at an inductor's terminals after the cell's LA and LB texts, so the core's ports read
# LA,rfa and LB,rfb and fail its port check. The texts have found the terminals above, and we keep them off
# the nets from here on.
ind_text = polygon_layer
# The deck extracts the inductor2 cell as class inductor, while the kit's schematic line names inductor2.
same_device_classes("inductor", "inductor2")
