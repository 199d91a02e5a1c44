* Parked path stand-in: top plate cap into a series resistor to the VPARK rail
*
* The cap and resistor sit two levels down so that the output node is
* xdut.xstack.out, as in the unit bench. Tests change rpark by rewriting
* its .param line before the run.

.param rpark=100

.subckt stack top vp
c1 top out 70f
r1 out vp {rpark}
.ends

.subckt dut top vp
xstack top vp stack
.ends

vtop top 0 sin(0 0.5 2.4g)
vpark vp 0 1.35
xdut top vp dut

.control
option num_threads=1
tran 1p 4n 0 1p
write tran.raw
.endc

.end
