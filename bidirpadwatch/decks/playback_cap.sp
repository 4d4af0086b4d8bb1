* bidirpadwatch: pad charge over a slow ramp at ${bias} V, ${pad}, ${variant}
.include corner.sp
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* core pins, driver off
vc2p    c2p    0 ${c2p}
vc2p_en c2p_en 0 ${c2p_en}

* pad source, held, ramped and held
vpad    pad    0 pwl(0 ${low} ${ramp_start} ${low} ${ramp_end} ${high})

xdut ${ports} ${pad}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
let ipad = -i(vpad)
meas tran charge integ ipad from=${ramp_start} to=${stop}
meas tran i_low  find ipad at=${before}
meas tran i_high find ipad at=${stop}
echo "charge $&charge" > measures.txt
echo "i_low $&i_low" >> measures.txt
echo "i_high $&i_high" >> measures.txt
.endc
.end
