* lib_divider: resistor divider for the ngspice session test; v(b) = 1k/(r1 + 1k)
.param r1=1k
V1 a 0 1
R1 a b {r1}
R2 b 0 1k
.end
