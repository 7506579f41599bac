# Run under klayout -zz: writes tincup_precharge with its word-line pieces to the file given as out.
import os
import sys

sys.path.insert(0, os.getcwd())

from tincup import draw  # noqa: E402
from tincup.cells import precharge  # noqa: E402

layout = draw.new_layout()
cell = precharge.build(layout, word_lines=True)
layout.write(out)  # noqa: F821 (given with -rd)
