* dnwell to substrate leakage of sram_16x16 at ff and 125 C
* The kit's diode_ps2dn takes its area in um2 and its edge in um. sram_16x16 at pitch 16 draws
* its dnwell 1.3 um past the array on every side: 89.4 um by 26.28 um, 2349.43 um2 and 231.36 um
* of edge. The same diode at the earlier array's 3968.5 um2 and 267.6 um gives 18.7 nA, the
* failing case of finding S1 in the Design review table, which this deck prints as its check.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.option gmin=1e-15

* Reverse-bias both diodes from VNW
Vnw VNW 0 1.62
Xnow 0 VNW sky130_fd_pr__model__parasitic__diode_ps2dn area=2349.43 perim=231.36
Vcheck CHECK 0 1.62
Xearlier 0 CHECK sky130_fd_pr__model__parasitic__diode_ps2dn area=3968.5 perim=267.6

.control
set num_threads=1

* Print the current at each end of the supply range
op
echo "dnwell VNW 1.62 V: $&i(vnw) A, earlier array $&i(vcheck) A"
alter vnw dc=1.98
alter vcheck dc=1.98
op
echo "dnwell VNW 1.98 V: $&i(vnw) A, earlier array $&i(vcheck) A"
.endc
.end
