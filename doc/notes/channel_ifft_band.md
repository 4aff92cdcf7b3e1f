# Pulse check cut at 50 GHz

The first version of the pulse check took S21 on a 10 MHz grid up to 50 GHz, the first zero of the 20 ps edge spectrum. The inverse FFT then missed the transient by 1.4% of the pulse peak. All of the error sat on the far-end edges, where the inverse FFT also rang by about 0.3 mV ahead of each edge.

The cause is the band limit. The ladder still passes -8 to -11 dB between 50 and 100 GHz, and the side lobes of the edge spectrum beyond the first zero carry enough energy to sharpen the far-end edge by about half a picosecond. That band lies far beyond what the ladder models physically, but the transient sees the same ladder, so the check must include it.

The grid now runs to 150 GHz, the third zero of the edge spectrum, and the error is 0.15%. A halved transient step (0.25 ps) brings it to 0.07%, so what remains is mostly ngspice's integration error. The check keeps 0.5 ps and a 2% limit. The inverse FFT also refuses a spectrum that is still above 1e-3 of its peak in the top 5% of the grid.
