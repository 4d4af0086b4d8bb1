* second simulation: supply power after c2p moves from ${c2p_from} V to ${c2p_to} V, ${pad}
.include corner.sp
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* core input, switched into the state and held there
vc2p    c2p    0 pwl(0 ${c2p_from} ${ramp_start} ${c2p_from} ${ramp_end} ${c2p_to})

xdut ${ports} ${pad}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
let p_vdd = -i(vvdd) * ${vdd} - i(vc2p) * v(c2p)
let p_iovdd = -i(viovdd) * ${iovdd}
meas tran vdd_early   avg p_vdd   from=${early} to=${middle}
meas tran vdd_late    avg p_vdd   from=${middle} to=${stop}
meas tran iovdd_early avg p_iovdd from=${early} to=${middle}
meas tran iovdd_late  avg p_iovdd from=${middle} to=${stop}
meas tran v_pad find v(pad) at=${stop}
echo "vdd_early $&vdd_early" > measures.txt
echo "vdd_late $&vdd_late" >> measures.txt
echo "iovdd_early $&iovdd_early" >> measures.txt
echo "iovdd_late $&iovdd_late" >> measures.txt
echo "v_pad $&v_pad" >> measures.txt
.endc
.end
