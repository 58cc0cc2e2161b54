"""Tank strap geometry."""

# The core's two tank straps on TopMetal1, from the coil port pins on the
# core's top edge to the pair's drains. The layout script draws these numbers
# and the coil model adds the straps to its Greenhouse sum from them.
LENGTH = 53e-6
WIDTH = 10e-6
SPACING = 23e-6
