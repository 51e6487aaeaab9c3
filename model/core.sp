vbr_core alone against temperature: delta-VBE and R at equal 1 uA branch currents
* Writes core.txt: temp, v(va) - v(ve2), (v(vb) - v(ve2)) / 1 uA, v(va), from -40 to 125 C.
* 20 fF of wire on va and vb as in vbr_bias; the bench gives the header and the netlist.
Ia 0 va 1u
Ib 0 vb 1u
Cwa va 0 20f
Cwb vb 0 20f
Xdut va vb ve2 0 vbr_core
.control
set num_threads=1
dc temp -40 125 5
let dv = v(va) - v(ve2)
let r = (v(vb) - v(ve2))/1u
let vva = v(va)
wrdata core.txt dv r vva
.endc
.end
