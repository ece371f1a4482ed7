* one noisy resistor seen at two ports through a capacitor, a coil and a transconductance
.subckt noisy_twoport p1 p2
r1 a 0 100
c1 a p1 1p
l1 a p2 5n
g1 p2 0 a 0 0.01
.ends noisy_twoport
