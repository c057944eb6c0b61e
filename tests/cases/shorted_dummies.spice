* A drawn array in the form Magic writes it: two active npn13G2, two
* dummies with every terminal on VSS, one device with only three of four
* terminals on VSS, and a resistor with both ends on one net.
.subckt array A B VSS
X0 A A VSS VSS npn13g2 nx=1
X1 B B VSS VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 VSS VSS VSS
+ VSS npn13g2 nx=1
X4 A VSS VSS VSS npn13g2 nx=1
X5 A A VSS rppd l=38.4u w=1u b=0
.ends array
