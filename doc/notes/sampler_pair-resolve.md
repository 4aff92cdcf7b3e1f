# sampler_pair: resolve time at ss

Our target is 350 ps at ss for 20 mV. The schematic resolves in 376 ps at ss (311 ps at tt), inside the specification's 500 ps but 26 ps over our own target.

About 75 ps go to charging d1 and d2 to the latch threshold, 145 ps to regeneration and 155 ps to the isolation inverters, latch and output. The tail switch sets the first part and is held at W=11 by the clock load (19.3 fF at ss with wire, limit 20 fF). The trim capacitors and the kickback dummies on d1 and d2 cost about 30 ps together but are needed for the step size and for the memory between the samplers.

The extracted layout will add to this. The demux capture window was set up for 350 ps at ss, which leaves about 160 ps of setup at 376 ps.
