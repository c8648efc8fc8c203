# Design failures

Each failure met while designing: what failed, its cause, its fix. Figures are from schematic
simulations (ngspice, sky130A kit models) unless a note says otherwise.

