# Pad leakage from the plain pd2nw diode model

With sky130_fd_pr__diode_pd2nw_05v5 at the pad, the high-impedance leakage read 1.85 uA at tt with the pad held at vddq. A DC sweep of the diode alone shows current in steps of 0.48, 0.95, 1.9 and 3.8 uA, for reverse bias from 10 mV to 0.5 V, and exactly zero at zero bias.

The model's internal series resistance is rs_int = 600e-12 ohm. Its conductance swamps the rest of the matrix, so the branch current is only known to a few microamps. It is rounding, not leakage.

The pad now uses the kit's ESD diode models, sky130_fd_pr__diode_pw2nd_05v5_esd and sky130_fd_pr__diode_pd2nw_05v5_esd. They set rs_int to zero and add a 1.1 ohm resistor in series. The leakage reads 3 pA at tt. Both models take `area` and `perim` (not `pj`), and scale the area by 1.54 inside.
