* second simulation: pad level against a pull, ${pad}, c2p ${c2p} c2p_en ${c2p_en}
.include corner.sp
.include ${netlist}

* supplies
vvdd    vdd    0 ${vdd}
vvss    vss    0 0
viovdd  iovdd  0 ${iovdd}
viovss  iovss  0 0

* core pins
vc2p    c2p    0 ${c2p}
vc2p_en c2p_en 0 ${c2p_en}

* pull to a rail
rpull   pad    rail ${r_pull}
vrail   rail   0    ${v_rail}

xdut ${ports} ${pad}

.control
set num_threads=1
op
let v_pad = v(pad)
echo "v_pad $&v_pad" > measures.txt
.endc
.end
