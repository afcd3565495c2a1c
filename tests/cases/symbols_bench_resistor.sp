* three one point: a stand-in bench for drawing a testbench
.include ../cells/three.spice

.param level=0.5

xdut a b c three

* supply and input
va a 0 {level}
rload b c 1k

.ic v(b)=0

.control
set num_threads=1
op
let middle = v(b)
echo "middle_V = $&middle"
.endc

.end
