* bidirpadwatch: playback of ${pad} (${model}), load ${spec}
.param t_rise=${t_rise} t_fall=${t_fall}
${devices}
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* core pins, a straight ramp up and later down
vc2p    c2p    0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
vc2p_en c2p_en 0 ${c2p_en}

* load
${load}

xdut ${ports} ${pad}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${max_step}
linearize v(c2p) v(pad)
wrdata wave.txt v(c2p) v(pad)
.endc
.end
