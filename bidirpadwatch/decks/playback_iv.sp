* bidirpadwatch: pad current off the sweep lattice, ${pad} (${model}), ${state}
.param t_rise=0 t_fall=1
${devices}
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* core pins
vc2p    c2p    0 ${c2p}
vc2p_en c2p_en 0 ${c2p_en}

* pad source
vpad    pad    0 0

xdut ${ports} ${pad}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vpad ${start} ${stop} ${step}
let ipad = -i(vpad)
wrdata iv.txt ipad
echo "volts ipad" > points.txt
foreach volts ${points}
  alter vpad dc = $$volts
  op
  let ipoint = -i(vpad)
  echo "$$volts $&ipoint" >> points.txt
end
.endc
.end
