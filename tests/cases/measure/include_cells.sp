* A bench that takes its cell from the committed schematics
.include ../../../cells/cascode_stack.spice
Xu vddpa vpark vmid 0 gp sl sh gn out cascode_stack
.end
