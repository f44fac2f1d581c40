"""Characterisation of each cell on its extracted netlist; every figure goes to
build/char/CORNER/NAME.json.

stimuli: pin waveforms, clocks and input states; runs: the ngspice session, waveforms, transient
and CPU counts; search: bisection, regula falsi, the seeded checks and the constraint and low-time
searches; arcs: probes and figures of the tables; cell: one cell at one corner; records: the
library run and its costs; reference: the figures of an earlier library that the searches start
from; check: the setup check that stands in for signoff's."""
