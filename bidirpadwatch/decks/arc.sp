* bidirpadwatch: c2p to pad arc, ${pad}, slew ${slew} s, load ${load} F
.include corner.sp
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* core input, straight ramps up then down
vc2p    c2p    0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
vc2p_en c2p_en 0 ${c2p_en}

* load
cload   pad    0 ${load}

xdut ${ports} ${pad}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
meas tran delay_rise trig v(c2p) val=${in_rise} rise=1 targ v(pad) val=${out_rise} rise=1
meas tran slew_rise  trig v(pad) val=${rise_low} rise=1 targ v(pad) val=${rise_high} rise=1
meas tran delay_fall trig v(c2p) val=${in_fall} fall=1 targ v(pad) val=${out_fall} fall=1
meas tran slew_fall  trig v(pad) val=${fall_high} fall=1 targ v(pad) val=${fall_low} fall=1
meas tran settled_high find v(pad) at=${fall_start}
meas tran settled_low  find v(pad) at=${check_low}
echo "delay_rise $&delay_rise" > measures.txt
echo "slew_rise $&slew_rise" >> measures.txt
echo "delay_fall $&delay_fall" >> measures.txt
echo "slew_fall $&slew_fall" >> measures.txt
echo "settled_high $&settled_high" >> measures.txt
echo "settled_low $&settled_low" >> measures.txt
.endc
.end
