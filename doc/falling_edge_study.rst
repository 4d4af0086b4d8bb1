=================================================
Falling edge of sg13g2_IOPadOut16mA under replay
=================================================

1 Output stage and method
=========================

The output stage of sg13g2_IOPadOut16mA is the PMOS clamp cell Xpclamp
(sg13g2_Clamp_P8N8D, sixteen 6.66 um fingers at 0.6 um) and the NMOS clamp
cell Xnclamp (sg13g2_Clamp_N8N8D, eight 4.4 um fingers at 0.6 um). Their gates
are the nodes pgate and ngate of the pad. Both gates are driven by the
instance Xgatelu (sg13g2_GateLevelUpInv), which holds one sg13g2_LevelUpInv
per gate. Each level shifter ends in an iovdd inverter with a 3.9 um PMOS and
a 1.9 um NMOS at 0.45 um. On a falling pad edge both gates rise, so the PMOS
turns off and the NMOS turns on.

The study replays the pad as ``bidirpadwatch playback`` does. The IBIS driver
and the transistor netlist are run in the deck ``playback_tran.sp`` with the
stimulus of ``playback.stimulus`` and the jobs of ``playback.tran_job``, and
the delay from the core input's 50% crossing to the pad's 50% crossing is
compared with the specification's bound of 5% or 2 ps. Where a model is
changed, its transistor runs keep the stimulus of the written model, so every
model of a pad, column and load is compared with the same transistor run.

Every figure below was printed by ``python3 bench/falling_edge_study.py
STAGE``, with the project at commit 078ebca, ngspice-45 and one worker. The
stage ``all`` prints every figure in one run. The option ``--run`` named a
copy of the CI run folder whose IBIS file has the sha256 prefix 65e2075d609d,
extracted by ``bidirpadwatch extract --pad
sg13g2_IOPadOut4mA,sg13g2_IOPadOut16mA --corners typ,slow,fast``, together
with that folder's generated netlists. The stages and the decks they use are
listed below.


========  ========================================================  ================================
Stage     Runs                                                      Decks
========  ========================================================  ================================
case      Written models of both pads, typ, min and max, at the     ``playback_tran.sp``,
          11 default unseen loads                                   ``ibis_driver.sp``
gates     sg13g2_IOPadOut16mA at typ into the two fixtures and the  ``playback_tran.sp`` with
          three missed loads, gates written out                     gate probes
forced    Fixture waveforms and replay of the circuit with forced   ``vt_fixture.sp``, plain and
          gates                                                     with the edge times as
                                                                    parameters, ``playback_tran.sp``
ccomp     AC sweep of the stage-off netlist, charge check, replay   ``ac_cap.sp`` swept,
          with C_comp at the edge's frequency                       ``playback_cap.sp``,
                                                                    ``playback_tran.sp``
bounded   Replay with the switching coefficients held monotone      ``playback_tran.sp``,
          and within 0 to 1                                         ``ibis_driver.sp``
========  ========================================================  ================================

The deck variants are the project's templates with the changes named in the
table, and the script writes them to the ``decks`` folder of ``--work``.

2 The miss
==========

The written model of sg13g2_IOPadOut16mA is fast on its falling edge into
light resistive loads. The table below gives the three loads that miss, from
stage ``case``.

==============  ===============  ===============  ===============
Load            typ              min              max
==============  ===============  ===============  ===============
300ohm          -5.41% (MISS)    -3.45%           -7.09% (MISS)
200ohm@1.2V     -5.40% (MISS)    -3.58%           -6.80% (MISS)
100ohm@iovdd    -5.13% (MISS)    -3.66%           -5.06% (MISS)
==============  ===============  ===============  ===============

At typ, the transistor delay into 300 ohm is 836.0 ps and the model's is
790.8 ps. The worst errors over the 11 default unseen loads of every edge,
pad and column follow, from the same stage.

====================  ======  ==================  ==================
Pad                   Column  Rising, worst       Falling, worst
====================  ======  ==================  ==================
sg13g2_IOPadOut16mA   typ     +0.51%              -5.41% (3 misses)
sg13g2_IOPadOut16mA   min     +0.61%              -3.66%
sg13g2_IOPadOut16mA   max     -1.29%              -7.09% (3 misses)
sg13g2_IOPadOut4mA    typ     +2.53%              +2.63%
sg13g2_IOPadOut4mA    min     +2.47%              +1.77%
sg13g2_IOPadOut4mA    max     -3.14%              +3.51%
====================  ======  ==================  ==================

3 Output gates
==============

The gate waveforms were written out in the transistor runs at typ into the two
fixture loads and the three missed loads. The table below gives the times
after the core input's 50% crossing at which each gate and the pad cross their
50% levels on the falling pad edge (stage ``gates``).

==============  =========  =========  =========
Load            pgate      ngate      pad
==============  =========  =========  =========
50ohm           1078.2 ps  725.5 ps   747.0 ps
50ohm@iovdd     1269.0 ps  708.9 ps   953.4 ps
300ohm          1214.1 ps  715.2 ps   836.0 ps
200ohm@1.2V     1224.6 ps  713.1 ps   881.2 ps
100ohm@iovdd    1289.4 ps  709.5 ps   1044.6 ps
==============  =========  =========  =========

The NMOS turns on at the same time into every load (16.6 ps spread), but the
PMOS turn-off moves by 211.2 ps. It is earliest with the pad low (50 ohm to
iovss) and latest with the pad high (100 ohm to iovdd). At each of these loads
the pad crosses 50% before pgate does, so the PMOS still conducts against the
NMOS at the pad's midpoint and its turn-off enters the falling delay. On the
rising edge pgate moves by 87.3 ps and ngate by 32.9 ps over the same loads.


The solved pullup coefficient follows the early turn-off. With the solved Kd,
the pad current of each transistor run implies the Ku that balances it, given
below against the solved Ku (stage ``gates``).

==============  ======  ======  ======  =======
Load            700 ps  800 ps  900 ps  1000 ps
==============  ======  ======  ======  =======
Solved Ku       0.668   0.499   0.371   0.258
50ohm           0.666   0.498   0.370   0.257
50ohm@iovdd     0.654   0.491   0.367   0.256
300ohm          0.824   0.659   0.513   0.389
200ohm@1.2V     0.851   0.687   0.509   0.354
100ohm@iovdd    0.738   0.624   0.495   0.380
==============  ======  ======  ======  =======

The two fixture loads give back the solved Ku within 0.014. The missed loads
need a pullup coefficient that is higher by 0.125 to 0.188 at 800 ps.

The reason lies in how the solve weighs the two fixtures. If both shared Kd,
the solved Ku would be w Ku1 + (1 - w) Ku2, where Ku1 and Ku2 are the pullup
coefficients of the fixtures to iovss (1) and to iovdd (2). The share w
follows from the table currents at the two fixture waveforms, w = Iu1 Id2 /
(Iu1 Id2 - Iu2 Id1), and is given below with them (stage ``gates``).

=======  =======  ========  =======  =======  =======  ========  =====
Time     Pad 1    Iu1       Id1      Pad 2    Iu2      Id2       w
=======  =======  ========  =======  =======  =======  ========  =====
700 ps   0.482 V  15.70 mA  7.74 mA  3.223 V  1.11 mA  16.11 mA  1.035
800 ps   0.308 V  15.78 mA  5.21 mA  3.089 V  3.06 mA  16.02 mA  1.067
900 ps   0.203 V  15.82 mA  3.62 mA  2.965 V  4.59 mA  15.93 mA  1.071
1000 ps  0.132 V  15.86 mA  2.38 mA  2.868 V  5.79 mA  15.87 mA  1.058
=======  =======  ========  =======  =======  =======  ========  =====

In the fixture to iovss the PMOS has more than 2.8 V across it and its table
current is two to seven times the NMOS's. In the fixture to iovdd it has less
than 0.45 V across it and its table current is 0.07 to 0.37 times the NMOS's.
The written Ku is therefore the PMOS turn-off with the pad low, while every
missed load starts its falling edge with the pad high.

4 Forced-gate test
==================

To test the cause, Xgatelu was removed from a copy of the netlist and pgate
and ngate were driven by B-sources that replay the gate waveforms recorded
into 50 ohm to iovss at typ (thinned to within 0.5 mV), timed from each
deck's core edge. Both gates then follow one waveform at every load. The four
fixture waveforms of this circuit were extracted by the extraction's own jobs
and V-T method, the coefficients were solved by ``playback.switching`` with
the written tables and C_comp, and the forced circuit was replayed against
that model at the 11 default loads (stage ``forced``).

As a control, the same extraction of the unchanged netlist, with its time
points placed for the typ column alone, gives waveforms within 0.62 mV of the
written ones. Its model delays agree with the written model's within 3.0 ps,
and a difference of 1.5 ps takes 100 ohm to iovdd from -5.13% to -4.99%. The
errors at the missed loads and the worst over all loads are given below.

==============================  =============  ===================  ===============
Load, falling edge, typ         Written model  Control, extracted   Forced gates
==============================  =============  ===================  ===============
300ohm                          -5.41%         -5.41%               -0.18%
200ohm@1.2V                     -5.40%         -5.40%               +0.32%
100ohm@iovdd                    -5.13%         -4.99%               -0.13%
Worst falling, 11 loads         -5.41%         -5.41%               +1.61% (75ohm,5pF)
Worst rising, 11 loads          +0.51%         +0.58%               +2.66% (200ohm@1.2V)
==============================  =============  ===================  ===============

With one gate waveform at every load the two-waveform model holds the falling
edge at typ within 1.61%, so the miss comes from the load dependence of the
gate timing. The rising edge is worse in this test because its gates were
forced to the 50 ohm to iovss recording too, whose pgate timing is not that of
the other loads.


5 Remedies
==========

5.1 C_comp at the edge's frequency
----------------------------------

The written C_comp is the mean of the stage-off pad's AC capacitance at 10%,
50% and 90% of iovdd at 10 MHz. The same mean over frequency follows (stage
``ccomp``).

====================  ======  ========  ========  ========  ========  ========  ========  ========
Pad                   Column  10 MHz    100 MHz   200 MHz   300 MHz   500 MHz   1 GHz     2 GHz
====================  ======  ========  ========  ========  ========  ========  ========  ========
sg13g2_IOPadOut16mA   typ     161.2 fF  160.6 fF  158.8 fF  155.9 fF  148.0 fF  125.8 fF  97.3 fF
sg13g2_IOPadOut16mA   max     154.2 fF  153.7 fF  152.1 fF  149.5 fF  142.6 fF  122.2 fF  94.8 fF
sg13g2_IOPadOut4mA    typ     111.1 fF  110.5 fF  108.6 fF  105.7 fF  97.9 fF   75.7 fF   47.2 fF
sg13g2_IOPadOut4mA    max     106.2 fF  105.7 fF  104.1 fF  101.5 fF  94.6 fF   74.3 fF   46.8 fF
====================  ======  ========  ========  ========  ========  ========  ========  ========

The edge's frequency was taken as f = 0.22 / t(20-80), which is 0.35 /
t(10-90) for a single-pole edge, with t(20-80) of the faster [Ramp] edge of
the column. The resulting C_comp values are listed below.

====================  ======  ==============  ==============  =========  ========  ========
Pad                   Column  t(20-80) fall   t(20-80) rise   Frequency  Written   At edge
====================  ======  ==============  ==============  =========  ========  ========
sg13g2_IOPadOut16mA   typ     529.2 ps        446.1 ps        493 MHz    161.2 fF  148.3 fF
sg13g2_IOPadOut16mA   max     412.3 ps        352.6 ps        624 MHz    154.2 fF  137.5 fF
sg13g2_IOPadOut4mA    typ     151.6 ps        152.4 ps        1451 MHz   111.1 fF  60.0 fF
sg13g2_IOPadOut4mA    max     113.4 ps        115.7 ps        1940 MHz   106.2 fF  47.9 fF
====================  ======  ==============  ==============  =========  ========  ========

Ku and Kd were solved again with these values and the models replayed. The
worst errors over the default unseen loads, and the capacitance check of
playback (the slow-ramp charge of ``playback_cap.sp`` at 30% and 70% of
iovdd), are given below.

====================  ======  =============  ==============  ===========================
Pad                   Column  Rising, worst  Falling, worst  Capacitance check at edge
====================  ======  =============  ==============  ===========================
sg13g2_IOPadOut16mA   typ     -0.49%         -5.61% (MISS)   -4.8%, -6.0% (pass)
sg13g2_IOPadOut16mA   max     -1.41%         -7.42% (MISS)   -8.1%, -8.9% (MISS)
sg13g2_IOPadOut4mA    typ     +1.55%         +1.51%          -44.2%, -44.3% (MISS)
sg13g2_IOPadOut4mA    max     +1.54%         +2.14%          -53.5%, -53.5% (MISS)
====================  ======  =============  ==============  ===========================

The lower C_comp makes the falling edge of sg13g2_IOPadOut16mA faster still
(300 ohm moves from -5.41% to -5.61% at typ and from -7.09% to -7.42% at max).
It brings the falling edge of sg13g2_IOPadOut4mA closer (+1.51% and +2.14%
against +2.63% and +3.51%), but it fails the capacitance check at max and for
sg13g2_IOPadOut4mA. This remedy fails.


The same runs show how little C_comp can do inside its bound. The written
C_comp passes the charge check with +3.5% and +2.2% at typ and +3.1% and +2.1%
at max, so the bound of 5% or 10 fF leaves room to raise it. The table below
gives that room and its worth at 300 ohm by the slope between the two C_comp
values. The worth is a linear estimate and was not run.

======  ===========  ======  ===========  ======  ======
Column  Upper limit  Room    Slope        Worth   Needed
======  ===========  ======  ===========  ======  ======
typ     165.7 fF     4.5 fF  0.0154 %/fF  0.07%   0.41%
max     159.6 fF     5.4 fF  0.0196 %/fF  0.11%   2.09%
======  ===========  ======  ===========  ======  ======

5.2 Coefficients held to their physical range
---------------------------------------------

A switching coefficient is a fraction of a device's full conduction, so it
lies between 0 and 1 and moves one way over an edge. The point-by-point solve
gives Ku up to 1.0043 and Kd down to -0.0170 on the falling edge of
sg13g2_IOPadOut16mA at typ. Each coefficient was replaced by its weighted
least-squares monotone fit, clipped to 0 to 1. The largest change in a
coefficient is 0.017 to 0.047, depending on pad, column and edge. The model
stays a two-waveform, four-table model. The worst errors follow (stage
``bounded``).


====================  ======  =============  ==============
Pad                   Column  Rising, worst  Falling, worst
====================  ======  =============  ==============
sg13g2_IOPadOut16mA   typ     -0.92%         -5.41% (MISS)
sg13g2_IOPadOut16mA   max     -1.75%         -7.09% (MISS)
sg13g2_IOPadOut4mA    typ     +2.56%         +2.59%
sg13g2_IOPadOut4mA    max     -4.24%         -3.95%
====================  ======  =============  ==============

The model delays of the falling edge at the three missed loads are unchanged
to 0.1 ps, and the rising edge of sg13g2_IOPadOut4mA at max moves from -3.14%
to -4.24%. This remedy fails.

6 Conclusion
============

The falling edge of sg13g2_IOPadOut16mA misses because the turn-off of its
output PMOS moves by 211 ps with the load, while its NMOS turns on at the same
time into every probed load. The point-by-point solve takes Ku from the
fixture to iovss (w from 1.035 to 1.071), where the pad stays low and the PMOS
lets go early. Loads that start the edge with the pad high need a later turn-
off, and a two-waveform model holds one Ku per edge. With both gates forced to
one recorded waveform the same method holds every falling load at typ within
1.61%.

Neither remedy passes. C_comp at the edge's frequency moves the error the
wrong way and fails the capacitance check, and the room that the capacitance
bound leaves is worth about 0.1% by estimate. Holding the coefficients to
their physical range does not move the missed loads. No change to the
extraction method is proposed. The typ and max columns of sg13g2_IOPadOut16mA
stay omitted under finding R12 of the design review (section 1), with their
measured errors.

A model that follows the load needs information that neither 50 ohm fixture
waveform of the falling edge carries, such as a waveform whose pad swings
through the whole supply as it does into the light loads, or coefficients that
depend on the pad voltage. Neither is the two-waveform model of the
specification, and neither was tried here.
