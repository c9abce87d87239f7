write margin of sram_2x2
* Cell row 0, column 0 starts holding Q at VDD. BL0 is driven to 0 and BLB0 held at VDD while
* WL0 is swept up, and the margin is VDD less the WL0 voltage where Q falls below QB.
.param vpw=0

Xdut WL0 0 0 VDD VDD VDD VDD 0 VPW VDD sram_2x2
Vdd VDD 0 {vdd}
Vpw VPW 0 {vpw}

* Sweep the word line
Vsweep sweep 0 0
Ewl WL0 0 sweep 0 {vdd}

* Start from Q high
.nodeset v(xdut.xrow0.xbit0.q)={vdd} v(xdut.xrow0.xbit0.qb)=0

.control
set wr_singlescale
set wr_vecnames
dc Vsweep 0 1 0.001
wrdata write_wl.txt v(wl0) v(vdd) v(xdut.xrow0.xbit0.q) v(xdut.xrow0.xbit0.qb)
.endc
.end
