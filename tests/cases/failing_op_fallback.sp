* failing_op_fallback: the same circuit under ngspice's default transient fallback
b1 a 0 v = v(a) + 1
r1 a 0 1k

.control
op
echo "reached = 1"
.endc
.end
