hold static noise margin of sram_2x2
* Cell row 0, column 0 with its word line low. One storage node at a time is forced through a
* small resistor by a DC sweep while the other is read, so both halves give one curve each.
.param vpw=0

Xdut 0 0 VDD VDD VDD VDD VDD 0 VPW VDD sram_2x2
Vdd VDD 0 {vdd}
Vpw VPW 0 {vpw}

* Force Q first; the QB forcing resistor starts open
Vsweep sweep 0 0
Eforce force 0 sweep 0 {vdd}
Rforceq force xdut.xrow0.xbit0.q 1e-3
Rforceqb force xdut.xrow0.xbit0.qb 1e12

.control
set wr_singlescale
set wr_vecnames

* Sweep with Q forced
dc Vsweep 0 1 0.0025
wrdata hold_q.txt v(xdut.xrow0.xbit0.q) v(xdut.xrow0.xbit0.qb)

* Sweep with QB forced
alter Rforceq 1e12
alter Rforceqb 1e-3
dc Vsweep 0 1 0.0025
wrdata hold_qb.txt v(xdut.xrow0.xbit0.q) v(xdut.xrow0.xbit0.qb)
.endc
.end
