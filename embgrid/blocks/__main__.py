# Cell builder
import sys

from embgrid.blocks import CELLS, build

build(sys.argv[1], sys.argv[2:] or list(CELLS))
