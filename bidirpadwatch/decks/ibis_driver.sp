* bidirpadwatch: IBIS driver of ${pad}, column ${column}, ${state}, from ${source}
* Four-table model: pullup and pulldown scaled by switching coefficients solved
* from the two fixture waveforms of each edge, clamps and C_comp. The rising
* coefficients start at t_rise and the falling ones at t_fall, both set by the
* deck. Each table is held flat beyond its ends.
.subckt ${pad} ${ports}

* switching coefficients
vkur kur 0 pwl(${ku_rising}) td={t_rise}
vkdr kdr 0 pwl(${kd_rising}) td={t_rise}
vkuf kuf 0 pwl(${ku_falling}) td={t_fall}
vkdf kdf 0 pwl(${kd_falling}) td={t_fall}

* I-V tables, currents into the pad
bpu pad iovdd i = (time < t_fall ? v(kur) : v(kuf)) * pwl(v(iovdd) - v(pad), ${pullup})
bpd pad iovss i = (time < t_fall ? v(kdr) : v(kdf)) * pwl(v(pad) - v(iovss), ${pulldown})
bpc pad iovdd i = pwl(v(iovdd) - v(pad), ${power_clamp})
bgc pad iovss i = pwl(v(pad) - v(iovss), ${gnd_clamp})

ccomp pad iovss ${c_comp}

* 1 pA/V to iovss, so a model whose clamps carry no current has a DC path at
* the operating point
rshunt pad iovss 1e12
.ends ${pad}
