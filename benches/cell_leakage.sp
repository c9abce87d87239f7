* standby leakage of one bitcell
* The driver, python3 -m eisberg.benches.cell_leakage, writes a top file that loads the models,
* sets the temperature, includes the cell's netlist, sets the parameters vdd and vpw, places the
* cell as Xcell with ports BL BLB WL VDD VSS VPW VNW, and then includes this deck.

* Hold the cell in standby
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vwl WL 0 0
Vbl BL 0 {vdd}
Vblb BLB 0 {vdd}
Vnw VNW 0 {vdd}
Vpw VPW 0 {vpw}

* The default gmin of 1e-12 S would add up to 2 pA at each junction, against a cell current of
* about 100 pA
.option gmin=1e-15
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1

* Solve one operating point
op

* Name each figure as a plain vector
let i_vdd = i(vdd)
let i_bl = i(vbl)
let i_blb = i(vblb)
let i_vnw = i(vnw)
let i_vpw = i(vpw)
let i_vss = i(vss)
let i_wl = i(vwl)
let v_q = v(xcell.q)
let v_qb = v(xcell.qb)
let v_vdd = v(vdd)
let v_vpw = v(vpw)

* Print one figure a line
echo "leakage current VDD $&i_vdd"
echo "leakage current BL $&i_bl"
echo "leakage current BLB $&i_blb"
echo "leakage current VNW $&i_vnw"
echo "leakage current VPW $&i_vpw"
echo "leakage current VSS $&i_vss"
echo "leakage current WL $&i_wl"
echo "leakage voltage Q $&v_q"
echo "leakage voltage QB $&v_qb"
echo "leakage voltage VDD $&v_vdd"
echo "leakage voltage VPW $&v_vpw"
.endc
