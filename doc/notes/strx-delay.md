# strx delay above its target

The receiver takes 132 ps from the pad crossing to a rising out at tt, 181 ps at ss and 99 ps at ff (bench strx, with the gate and its lvl flop as the load, low-threshold tail and mirror). The targets were about 60 ps at tt and 80 ps at ss, so the strobe path is about 100 ps longer at ss than planned, and dqdly has to match the measured figures. Before the tail and mirror became low-threshold devices (strx-cold-headroom.md) it took 153, 197 and 114 ps.

## Cause

- The pads see the far end of the channel, whose edges take about 190 ps from 10 % to 90 %. Near the crossing the differential grows by only about 3.4 mV/ps.
- On this kit a minimum inverter loaded by one copy of itself takes about 27 ps. The NMOS threshold is about 0.65 V, so any stage biased near mid-rail is slow.
- With ideal 50 ps input edges the same amplifiers still needed about 100 ps. The amplifier itself, not the input edge, sets most of the delay.

## What was tried

- A single Bazes-style PMOS amplifier with one inverter: 100 to 130 ps at tt for 200 to 400 uA, with the duty-cycle drift described in strx-duty-cycle.md.
- A symmetrical OTA (diode loads and a PMOS mirror): 175 ps or more, because the diode on the side that turns off discharges slowly.
- PMOS source followers into a complementary Bazes stage near mid-rail: the NMOS half barely conducts at a 0.9 V common mode, so the stage would not bias up.
- A tail-less PMOS pair and a resistive-feedback inverter after the amplifier: no better than 95 ps and more current.
- A larger output stage for the 12 fF gate input: no gain, the extra gate load ate the drive.

We kept the dual-amplifier receiver for its duty cycle. It drew about 420 uA from vdd at tt, and 780 uA since the low-threshold tail and mirror.
