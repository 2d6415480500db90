* pad: bump pad and ESD capacitance of one lane, 120 fF x cscale (the slicer gates on the
* receive die add to it there).
.subckt pad pad vss
Cpad pad vss {120f*cscale}
.ends pad
