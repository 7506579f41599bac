# Run under klayout -zz: writes tincup_footer with its feed-through wires to the file given as out.
import os
import sys

sys.path.insert(0, os.getcwd())

from tincup import draw  # noqa: E402
from tincup.cells import footer  # noqa: E402

layout = draw.new_layout()
cell = footer.build(layout, feed_through=True)
layout.write(out)  # noqa: F821 (given with -rd)
