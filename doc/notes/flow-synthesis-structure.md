# Flow: ripple adders, abc buffer chains and delay cells on the ports

Three things in the stock flow's defaults made the placed logic far slower at the slow view than its logic depth
warrants.

## Cause

- The platform maps adders and comparators onto the kit's half- and full-adder cells. A 32-bit time-out counter
  became a ripple chain of 26 ha_1 cells, 0.41 ns each at the slow view, 13 ns in all.
- abc buffers high-fanout nets with linear chains of ten-load buffers. With timing-driven global placement off,
  no step removed them, and reg_addr reached the read multiplexer through fifteen buffers in series (15 ns).
- buffer_ports took clkdlybuf4s15_1, a clock delay cell, for each of the 641 port buffers, 0.6 ns each.

## Fix

flow/config.mk leaves out the adder map (`ADDER_MAP_FILE :=`), so adders are built from gates in a carry
look-ahead form, maps against the slow view with a 5.5 ns delay target, removes abc's buffers at the floorplan
(`REMOVE_ABC_BUFFERS = 1`) so that repair_design buffers the placed nets, and names sky130_fd_sc_hd__buf_2 for
the port buffers.
