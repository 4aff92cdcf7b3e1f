# dline: skew of the output pair across corners

The first output pair took the transmission gate straight from the last chain node, beside the first output inverter. That node is slow (up to 120 ps time constant at ss), and the gate passes a slow falling edge mostly through its NMOS and a slow rising one mostly through its PMOS, whose balance moves with the corner unlike that of an inverter. Sizing that balanced tt left out and outb crossings up to 20 ps apart at ss, and the outb duty error differed by 21 ps between ss and ff.

The split therefore follows a common inverter Is, so the gate and Ma2 both see a sharp edge. The chain and Is now invert the strobe, so out goes through the gate and Mb3 and outb through Ma2 and Ma3. Mb3 carries the larger load (30 fF of ck against 20 fF of ckb) and is the larger driver.

The first pair also had a weak cross-coupled pair between a2 and bb2. The sizing runs for the current pair dropped it without loss, and the crossings agree within 1.9 ps at tt, 2.9 ps at ss and 2.6 ps at ff over every code without it. A second inverter ahead of the split cost 19 ps of code-0 delay and was dropped.

The worst 10-90% output edge at code 48 is 50 ps at tt, 64 ps at ss and 42 ps at ff, on the rise of out.
