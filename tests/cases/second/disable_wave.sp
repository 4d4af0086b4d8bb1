* second simulation: driver current while c2p_en falls, ${pad}, c2p ${c2p}
.include corner.sp
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* core pins
vc2p    c2p    0 ${c2p}
vc2p_en c2p_en 0 pwl(0 ${vdd} ${ramp_start} ${vdd} ${ramp_end} 0)

* pad held mid-supply
vpad    pad    0 ${hold}

xdut ${ports} ${pad}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${max_step}
let ipad = -i(vpad)
linearize v(c2p_en) ipad
wrdata wave.txt v(c2p_en) ipad
.endc
.end
