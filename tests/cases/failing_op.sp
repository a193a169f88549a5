* failing_op: an operating point with no solution must stop the run
b1 a 0 v = v(a) + 1
r1 a 0 1k

.control
set strict_errorhandling
optran 1 1 1 0 0 0
op
echo "reached = 1"
.endc
.end
