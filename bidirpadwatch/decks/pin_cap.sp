* bidirpadwatch: charge into ${pin} over one swing, ${pad}
.include corner.sp
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* signal pins, the measured one ramped up then down
vc2p    c2p    0 ${c2p}
vc2p_en c2p_en 0 ${c2p_en}
${pad_source}

xdut ${ports} ${pad}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
let ipin = -i(v${pin})
meas tran q_rise integ ipin from=${rise_start} to=${fall_start}
meas tran q_fall integ ipin from=${fall_start} to=${stop}
echo "q_rise $&q_rise" > measures.txt
echo "q_fall $&q_fall" >> measures.txt
.endc
.end
