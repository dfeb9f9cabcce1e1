* A netlist of comment lines only (fails: no SPICE line)
* .subckt nfet_mirror_interdigitated D0 D1 S B
