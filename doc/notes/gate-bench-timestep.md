# gate bench stopped on the time step

The first gate bench stopped at 9.5 ns with "Timestep too small" on the first inverter output of the sweep instance. The transient had a 1 ps step and no maximum step. With a 2 ps maximum step (tran 1p 166.1n 0 2p) the run completes at every corner. The cause inside ngspice was not found.
