# dline: skew of the output pair across corners

The first output pair took the transmission gate straight from the last chain node n14, beside the inverter Ia1. That node is slow (up to 120 ps time constant at ss), and the gate passes a slow falling edge mostly through its NMOS and a slow rising one mostly through its PMOS, whose balance moves with the corner unlike that of an inverter. Sizing that balanced tt left out and outb crossings up to 20 ps apart at ss, and the outb duty error differed by 21 ps between ss and ff.

The split now follows a common inverter Is, so the gate and Ia2 both see a sharp edge. out goes through Ia2 and Ia3, outb through the gate and Ib3, and Ix1/Ix2 couple a2 and bb2. The crossings now agree within 2.5 ps at every corner and code, and the duty error of either output stays under 6 ps.
