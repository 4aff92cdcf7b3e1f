# Icarus and enum conditionals

`iverilog -g2012` stopped with "This assignment requires an explicit cast" on three lines of the form
`state <= clear ? IDLE : SCAN;`, where state is of an enum type.

## Cause

Icarus 13 types a conditional between two enum constants as a plain vector, and refuses it on an enum variable
even with a cast on each operand. Verilator and read_slang accept the line.

## Fix

Those lines are if and else statements.
