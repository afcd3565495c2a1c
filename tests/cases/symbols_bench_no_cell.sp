* three one point: a stand-in bench for drawing a testbench
.include ../cells/three.spice

.param level=0.5


* supply and input
va a 0 {level}
vc c 0 pwl(0 0 1n {level})

.ic v(b)=0

.control
set num_threads=1
op
let middle = v(b)
echo "middle_V = $&middle"
.endc

.end
