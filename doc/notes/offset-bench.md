# Offset bench: searching through dqdly

Five faults came up while the offset bench was written. None is in the design; each changed how the bench measures.

- dqdly limits. The first search ran in volts at the source, scaled by the small-signal gain to the samplers, and ran out of reach at code -12 on the first seed. dqdly's output saturates 30 to 130 mV from its own offset, by seed and corner (dqdly-swing), so the source had to go several times further for the outer codes than the gain predicted. The search now runs in volts at the sampler input and reaches the source through the inverse of the DC transfer of the same seed, and a code whose threshold lies beyond what dqdly can give the samplers is held at that limit and counted.
- DC sweep. Under the ngspice settings that signoff gives every run, each point of the DC sweep of this circuit starts dynamic gmin stepping. A sweep at 10 mV steps took 33 to 37 CPU s at ff. At 30 mV steps it takes about 2.5 s at tt and ss and 12 s at ff, and linear interpolation between points then errs by at most 0.07 mV at the samplers (checked against the 10 mV sweep of one seed at ff).
- Breakpoints. With PWL windows for the search values, as in the sampler bench, each PWL corner made ngspice cut its step, and a decision cost about 70 time steps, so the table took 80 CPU s at tt. The input now takes the R or the F value from the ideal node of the bench clock itself, and the values move in smooth windows whose step sizes change while the window is shut. No PWL corner is added, and the table takes 32 to 38 CPU s on average.
- Settling decisions. The smooth windows repeat every period, and the step of the first decision was held from time zero, so the windows of the two settling decisions ahead of the search moved each value by up to twice its first step. The step and the jump are now zero until the first decision.
- Both samplers at threshold. The residual search first ran R and F together, each near its threshold, and at ff F's result moved by up to 4 mV with the search's path (sampler_pair-both-at-threshold). The residual now searches R while F's input lies 10 mV above and below F's table threshold in turn, and then F while R's does the same about the threshold just found, as a data stream would leave them.
- Integration. The windows are sampled only at ngspice's time steps, so a value moves up to 3 % short of its step, and the jump of 48 mV back to the zero codes up to 1.7 mV short. Reading the thresholds with the nominal jump then ran one search out of reach. Two more integrators per sampler take the jumps alone and the steps without their sign, and the thresholds and the reach checks use what they integrated.
