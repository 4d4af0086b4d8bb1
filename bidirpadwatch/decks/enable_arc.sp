* bidirpadwatch: c2p_en to pad enable arc, ${pad}, slew ${slew} s, load ${load} F
.include corner.sp
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* core pins: c2p high for the rising edge and low for the falling one, set
* while the driver is off; c2p_en ramps up twice
vc2p    c2p    0 pwl(0 ${vdd} ${off_end} ${vdd} ${c2p_low_end} 0)
vc2p_en c2p_en 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${off_start} ${vdd} ${off_end} 0 ${fall_start} 0 ${fall_end} ${vdd})

* the pad starts each edge at the other rail: a strong pull, released before the
* c2p_en ramp, because a pad in high impedance settles nowhere on its own
vglow   glow   0 pwl(0 ${g_pull} ${release_low} ${g_pull} ${released_low} 0)
vghigh  ghigh  0 pwl(0 0 ${pull_high} 0 ${pulled_high} ${g_pull} ${release_high} ${g_pull} ${released_high} 0)
bpull   pad    0 i = v(glow) * v(pad) + v(ghigh) * (v(pad) - ${iovdd})

* load
cload   pad    0 ${load}

xdut ${ports} ${pad}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
meas tran delay_rise trig v(c2p_en) val=${in_rise} rise=1 targ v(pad) val=${out_rise} rise=1
meas tran slew_rise  trig v(pad) val=${rise_low} rise=1 targ v(pad) val=${rise_high} rise=1
meas tran delay_fall trig v(c2p_en) val=${in_rise} rise=2 targ v(pad) val=${out_fall} fall=1
meas tran slew_fall  trig v(pad) val=${fall_high} fall=1 targ v(pad) val=${fall_low} fall=1
meas tran settled_high find v(pad) at=${off_start}
meas tran settled_low  find v(pad) at=${check_low}
meas tran start_low    find v(pad) at=${rise_start}
meas tran start_high   find v(pad) at=${fall_start}
echo "delay_rise $&delay_rise" > measures.txt
echo "slew_rise $&slew_rise" >> measures.txt
echo "delay_fall $&delay_fall" >> measures.txt
echo "slew_fall $&slew_fall" >> measures.txt
echo "settled_high $&settled_high" >> measures.txt
echo "settled_low $&settled_low" >> measures.txt
echo "start_low $&start_low" >> measures.txt
echo "start_high $&start_high" >> measures.txt
.endc
.end
