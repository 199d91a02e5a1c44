# Cell builder
import sys

from embgrid.blocks import CELLS, build, primitives

build(sys.argv[1], sys.argv[2:] or [*CELLS, *primitives()])
