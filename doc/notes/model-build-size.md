# model: a Verilator build of eight CPU minutes

The first Verilator build of the model with its check bench took 476 CPU seconds (344 s of wall time on two jobs), and one generated C++ file held 880,000 lines.

## Cause

Verilator inlines every call of a function or task at its call site. The eye scans nest deeply (a report calls the edge search, which calls the eye test, which sums the DQ response of three pins from two tables), and each report is called from several places in the testbench, so the copies multiplied. The memory die's pattern function, with its 64-step PRBS loop unrolled, was inlined nine times over in the same way.

## Fix

The heavy functions of the model and the die carry `/*verilator no_inline_task*/`, and the model is kept a module of its own (`no_inline_module`). Verilator flags out-of-line functions that touch module variables (IMPURE), because it does not schedule on what they write. The flag is switched off in those two files only, and the out-of-line functions write nothing that an event control waits on: the outputs, wclk and `reads_done` are written by inlined code. The build now takes about 40 CPU seconds. The report functions that a testbench calls through a hierarchical reference stay inlined.
