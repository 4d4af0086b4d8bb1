* bidirpadwatch: c2p_en to pad disable arc, ${pad}, ${state} on, slew ${slew} s
.include corner.sp
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* core pins: c2p holds one driver on until c2p_en ramps down
vc2p    c2p    0 ${c2p}
vc2p_en c2p_en 0 pwl(0 ${vdd} ${fall_start} ${vdd} ${fall_end} 0)

* pad held at the output threshold, so the driver's current shows when it lets go
vpad    pad    0 ${hold}

xdut ${ports} ${pad}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
let ipad = -i(vpad)
meas tran i_on find ipad at=${before}
let share = ipad / i_on
meas tran delay trig v(c2p_en) val=${in_fall} fall=1 targ share val=${left} fall=1
meas tran fade trig share val=${fade_from} fall=1 targ share val=${left} fall=1
meas tran i_end find ipad at=${late}
echo "i_on $&i_on" > measures.txt
echo "delay $&delay" >> measures.txt
echo "fade $&fade" >> measures.txt
echo "i_end $&i_end" >> measures.txt
.endc
.end
