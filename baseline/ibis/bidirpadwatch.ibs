[IBIS Ver]     5.1
[File Name]    bidirpadwatch.ibs
[File Rev]     0.1.0
[Date]         2026-12-20
[Source]
  bidirpadwatch 0.1.0, ngspice runs of the IHP SG13G2 sg13g2_io pads
[Notes]
  I-V and V-T tables from ngspice runs of the kit's sg13g2_io transistor
  netlists, by the SPICE-to-IBIS procedure of 'Selecting the Best Model for a
  Simulation', section 8.9, 'I-V Tables' and 'V-T Tables'.

  The clamp current flows mostly in the off output transistors, so the clamp
  tables come from the pad with its output stage held off, and the pullup and
  pulldown tables are the enabled sweeps less that sweep.

  Column typ: mos_tt, 25 C, vdd 1.200 V, iovdd 3.300 V.

  Column min: mos_ss, 125 C, vdd 1.140 V, iovdd 3.135 V.

  Column max: mos_ff, -40 C, vdd 1.260 V, iovdd 3.465 V.

  Ramp: rising edge into 50 ohm to iovss, falling edge into 50 ohm to iovdd.
  C_comp: mean of AC admittance at 10%, 50% and 90% of iovdd with the output
  stage off.

  sg13g2_IOPadOut4mA V-T points: linear interpolation between them stays within
  this share of the table's least swing: rising to iovss 0.050%, rising to iovdd
  0.050%, falling to iovss 0.050%, falling to iovdd 0.050%.

  Every model and column written here was replayed against the transistor
  netlist within the specification's bounds: delay into 5pF, 15pF, 75ohm,
  75ohm@iovdd, 75ohm,5pF, 200ohm@1.2V, 300ohm, 100ohm@iovdd, 25ohm+10pF,
  line:50ohm,1ns,0ohm@50ohm, line:60ohm,2ns,10ohm@60ohm@iovdd; I-V points off
  the sweep lattice in every driver state; C_comp against a charge run.

  Made by: bidirpadwatch extract --pad sg13g2_IOPadOut4mA,sg13g2_IOPadOut16mA
  --corners typ,slow,fast --out build/ci --jobs 2

  Run folder ci, started 2026-12-20T04:59:18+00:00, ngspice-45, options
  method=gear reltol=1e-4.

[Disclaimer]
  Behavioural models computed from simulation of the kit's transistor
  netlists. They are no measurement of silicon.

[Component]    sg13g2_io
[Manufacturer] IHP (SG13G2 open PDK)
[Package]
| Package parasitics are not modelled yet; the values below are zero.
| variable            typ          min          max
R_pkg                   0           NA           NA
L_pkg                   0           NA           NA
C_pkg                   0           NA           NA

[Pin]   signal_name             model_name
1       out4ma_pad              sg13g2_IOPadOut4mA

[Model]        sg13g2_IOPadOut4mA
Model_type     Output
Polarity       Non-Inverting
| variable            typ          min          max
C_comp            111.09f     116.009f     106.233f

[Temperature Range]              25        125        -40
[Voltage Range]                 3.3      3.135      3.465
[Pullup Reference]              3.3      3.135      3.465
[Pulldown Reference]              0          0          0
[POWER Clamp Reference]         3.3      3.135      3.465
[GND Clamp Reference]             0          0          0

[Pulldown]
| Voltage          I(typ)       I(min)       I(max)
-3.465          -4.37625m    -3.43788m    -5.38625m
-2.025          -4.70892m    -3.42796m    -6.07408m
-1.245          -4.19683m    -2.90121m    -5.58315m
-755m           -3.20303m    -2.12839m    -4.39622m
-460m           -2.13391m    -1.40114m     -2.9754m
0                -1.3139f    -179.929f     -1.7727f
5m               23.4242u     14.9811u      33.406u
325m              1.4015m     888.598u     2.01289m
630m             2.37172m     1.50257m     3.41076m
1.055            3.16843m     2.01424m     4.55108m
1.83             3.73531m     2.38883m     5.35245m
3.005             3.9731m     2.55286m     5.67998m
3.01             3.97363m     2.55324m      5.6807m
3.1              3.98302m     2.55991m     5.69328m
3.105            3.98352m     2.56027m     5.69396m
3.175            3.99044m      2.5652m      5.7032m
3.18             3.99092m     2.56555m     5.70385m
5.095            4.36878m     2.81794m     6.22054m
5.795            5.02726m     3.21121m     7.26571m
6.045            5.53644m     3.46407m      8.3387m
6.275            6.33801m      3.8102m     8.94747m
6.635            7.15282m     4.57727m     10.0924m
6.93             7.95238m     5.08471m     11.2219m

[Pullup]
| Voltage          I(typ)       I(min)       I(max)
-3.465           7.92232m     4.24977m     10.8655m
-1.935           5.87299m     3.39773m     8.26537m
-1.085            4.0322m     2.40721m     5.72678m
-635m            2.63017m     1.60807m      3.7052m
-40m             153.475u     99.5659u     213.689u
0                 15.712f       -0.22f        1.55f
5m               -18.996u    -12.3419u    -26.4486u
405m            -1.39626m    -916.167u    -1.94755m
815m            -2.45731m    -1.61508m    -3.45235m
1.355           -3.28401m    -2.14828m    -4.67081m
2.29            -3.82387m      -2.485m    -5.50829m
3.005            -3.9628m    -2.57056m    -5.72866m
3.01            -3.96344m    -2.57095m    -5.72968m
3.1             -3.97451m    -2.57779m    -5.74718m
3.105            -3.9751m    -2.57815m    -5.74811m
3.175           -3.98304m    -2.58306m    -5.76066m
3.18            -3.98358m     -2.5834m    -5.76152m
6.03            -4.28154m    -2.80043m    -6.15019m
6.88            -4.96255m    -3.30005m    -6.99785m
6.93            -5.03487m    -3.35137m    -7.09126m

[GND Clamp]
| Voltage          I(typ)       I(min)       I(max)
-3.465          -10.0627m    -8.93995m    -11.4181m
-1.545          -2.43504m    -2.31954m     -2.7739m
-1.045          -759.614u    -882.334u    -825.449u
-855m           -275.211u    -426.533u    -327.219u
-615m           -35.3361u    -59.5787u    -43.8934u
0               -24.8867p    -394.256p    -56.7904p
5m              -24.7612p    -391.767p    -56.3689p
125m              50.177p     394.387p    -41.8174p
130m             50.5699p     397.088p    -41.4352p
195m             55.7377p     432.484p    -36.6719p
200m             56.1402p      435.24p    -36.3207p
285m              63.106p     483.019p    -30.6628p
290m             63.5235p     485.889p    -30.3475p
3.005            730.754p     4.12111n     113.712p
3.01             733.666p     4.13504n     114.274p
3.1              788.061p     4.43927n     124.847p
3.105            791.196p     4.46371n      125.46p
3.13             807.059p     4.61999n     128.569p
3.135            810.269p     4.66009n       129.2p
3.175            836.407p            0     134.349p
3.18             839.733p            0     135.006p
3.295            920.307p            0     150.995p
3.3              924.051p            0     151.729p
3.46                    0            0     177.161p
3.465                   0            0     178.019p
6.93                    0            0            0

[POWER Clamp]
| Voltage          I(typ)       I(min)       I(max)
-3.465           23.2761m     22.5319m     24.8122m
-1.585           6.06861m      6.7334m     6.17569m
-1.065           1.87282m     2.74897m     1.70214m
-925m            912.052u     1.76346m     759.872u
-810m            376.212u     1.02084m     388.818u
-665m            130.884u      285.98u     142.339u
-525m             29.802u     53.5002u     27.2264u
0                       0            0            0
5m                      0            0            0
125m                    0            0            0
130m                    0            0            0
195m                    0            0            0
200m                    0            0            0
285m                    0            0            0
290m                    0            0            0
3.005                   0            0            0
3.01                    0            0            0
3.1                     0            0            0
3.105                   0            0            0
3.13                    0            0            0
3.135                   0            0            0
3.175                   0            0            0
3.18                    0            0            0
3.295                   0            0            0
3.3                     0            0            0
3.46                    0            0            0
3.465                   0            0            0
6.93                    0            0            0

| Chapter's diode-only subtraction, typ: ESD diodes carry -0.954 mA of -9.395 mA
| (10.2%) at -3.300 V and 1.163 mA of 21.691 mA (5.4%) at 6.600 V.
| Chapter's diode-only subtraction, min: ESD diodes carry -0.929 mA of -7.761 mA
| (12.0%) at -3.135 V and 1.129 mA of 19.683 mA (5.7%) at 6.270 V.
| Chapter's diode-only subtraction, max: ESD diodes carry -0.996 mA of -11.418
| mA (8.7%) at -3.465 V and 1.216 mA of 24.812 mA (4.9%) at 6.930 V.

[Ramp]
| variable            typ          min          max
dV/dt_r          0.1192/152.43p  0.0771/226.26p  0.1728/115.69p
dV/dt_f          0.1195/151.44p  0.0766/219.57p  0.1711/113.29p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time             V(typ)       V(min)       V(max)
0                 1.0081n     17.1503n     2.12828n
4p              -169.064u    -43.1055u     -328.38u
10p             -938.975u    -551.295u    -1.27469m
12p             -1.28541m    -838.519u      -1.639m
14p             -1.68038m    -1.22649m    -1.79945m
16p             -1.28915m    -1.05663m    -681.935u
18p             -661.273u    -885.993u     114.872u
20p             -160.175u     -721.29u     271.525u
24p              159.466u    -266.954u     315.166u
32p              166.177u       81.88u     293.894u
84p              189.922u     86.1126u     362.084u
168p             159.295u     78.1577u    -35.5802u
284p            -59.7615u     64.4326u    -2.16507m
324p            -404.027u     62.4406u     -3.1089m
350p            -673.639u     61.5956u    -4.11691m
366p            -842.566u     61.0598u    -5.07191m
374p            -926.862u     60.7394u    -5.85071m
396p            -1.15814m     59.4922u    -8.91669m
408p            -1.28524m     58.4699u     -10.127m
418p            -1.39297m     57.3625u    -10.7197m
428p            -1.50363m     55.9654u    -10.8376m
436p            -1.59529m     54.5886u    -10.5116m
444p            -1.69075m     52.9187u       -9.74m
450p            -1.76548m     51.4222u    -8.82658m
456p            -1.84351m     49.6601u    -7.59124m
462p             -1.9254m     47.5651u    -6.00023m
468p            -2.01182m     45.0528u    -4.01678m
474p            -2.10349m     42.0221u    -1.59975m
480p            -2.20121m     38.3581u     1.29796m
486p            -2.30582m     33.9385u     4.73152m
490p            -2.37986m     30.5128u     7.35003m
494p            -2.45768m     26.6653u     10.2576m
498p            -2.53958m     22.3672u     13.4788m
502p            -2.62589m     17.5945u     17.0403m
506p            -2.71694m     12.3284u     20.9714m
510p            -2.81308m     6.55559u     25.3082m
512p            -2.86318m     3.47636u     27.6472m
514p             -2.9147m     267.732n     30.1212m
516p            -2.96768m    -3.07059u     32.7699m
518p            -3.02218m    -6.53864u     35.6868m
520p            -3.07826m    -10.1362u     39.0309m
524p            -3.19544m    -17.7179u     46.7423m
526p            -3.25668m    -21.7005u     50.3557m
528p            -3.31982m    -25.8098u     53.7289m
532p            -3.45226m    -34.4032u     59.9941m
552p             -4.3079m    -84.4575u     89.9752m
562p            -4.96128m    -113.511u     105.342m
572p            -5.76675m    -144.903u     121.186m
586p             -6.8712m    -192.276u     143.944m
600p            -7.71397m     -243.02u     166.743m
608p            -8.03641m    -273.284u     179.433m
614p            -8.19051m    -296.505u     188.642m
620p            -8.26141m    -320.127u     197.498m
626p            -8.24127m    -344.112u     205.927m
632p            -8.12175m    -368.426u     213.871m
638p            -7.89408m    -393.037u     221.282m
644p            -7.54918m    -417.918u     228.134m
650p            -7.07762m    -443.046u     234.415m
656p            -6.46969m    -468.398u     240.129m
662p             -5.7153m     -493.96u     245.292m
668p            -4.80398m    -519.718u      249.93m
674p            -3.72472m    -545.663u     254.078m
680p            -2.46582m     -571.79u     257.773m
686p            -1.01477m    -598.097u     261.054m
692p             642.068u    -624.587u     263.963m
698p             2.51969m    -651.267u     266.536m
706p             5.39575m    -687.154u     269.507m
714p             8.73993m    -723.435u     272.024m
720p             11.5885m    -750.935u     273.655m
726p             14.7635m    -778.712u     275.096m
732p             18.3221m    -806.799u     276.368m
736p             20.9824m    -825.713u     277.133m
738p             22.4467m    -835.231u     277.492m
740p             24.0511m    -844.792u     277.837m
742p             25.8454m    -854.399u     278.169m
748p              31.764m    -883.504u     279.086m
752p             35.2128m    -903.166u     279.638m
766p             46.1857m    -973.882u     281.261m
782p             58.7892m     -1.0592m     282.649m
798p             71.7857m    -1.15088m      283.68m
816p             86.9574m    -1.26416m     284.541m
848p              114.41m     -1.5038m     285.571m
860p             124.352m    -1.61095m     285.847m
870p             132.274m    -1.70957m     286.045m
880p             139.758m    -1.81811m      286.22m
888p             145.375m    -1.91318m     286.344m
896p             150.629m    -2.01667m     286.458m
904p               155.5m    -2.12988m     286.561m
912p              159.98m    -2.25447m     286.656m
920p             164.071m    -2.39257m     286.743m
928p             167.783m    -2.54677m     286.823m
936p             171.133m    -2.71977m     286.896m
946p             174.844m    -2.96529m     286.981m
956p              178.07m    -3.24232m     287.058m
966p             180.862m    -3.54266m     287.128m
978p             183.708m    -3.91332m     287.204m
990p             186.081m    -4.26843m     287.273m
1.004n            188.35m    -4.62998m     287.345m
1.02n            190.408m    -4.93541m     287.418m
1.038n           192.188m    -5.09497m      287.49m
1.058n           193.667m    -4.98285m     287.559m
1.08n            194.853m    -4.42502m     287.625m
1.1n             195.643m    -3.44311m     287.676m
1.118n           196.186m    -2.10767m     287.716m
1.136n            196.61m    -283.806u     287.752m
1.152n           196.911m     1.79838m      287.78m
1.168n           197.158m     4.36642m     287.805m
1.182n           197.338m     7.05909m     287.825m
1.196n           197.491m     10.2251m     287.843m
1.208n           197.605m     13.3941m     287.858m
1.216n           197.673m     15.8356m     287.867m
1.222n           197.721m     17.9469m     287.873m
1.236n           197.821m     23.4966m     287.888m
1.282n           198.073m     39.4875m     287.926m
1.312n           198.191m     50.3891m     287.946m
1.374n           198.364m     73.5932m     287.978m
1.396n           198.409m     81.4583m     287.986m
1.416n           198.445m     88.1523m     287.993m
1.434n           198.474m     93.6939m     287.999m
1.45n            198.497m     98.1812m     288.003m
1.466n           198.518m     102.232m     288.007m
1.482n           198.537m     105.843m     288.011m
1.498n           198.554m     109.029m     288.014m
1.516n           198.571m     112.135m     288.018m
1.534n           198.587m     114.781m     288.021m
1.554n           198.602m     117.243m     288.024m
1.576n           198.618m     119.454m     288.027m
1.6n             198.632m     121.372m      288.03m
1.628n           198.647m      123.09m     288.033m
1.66n            198.661m     124.531m     288.035m
1.698n           198.674m     125.722m     288.038m
1.748n           198.688m      126.72m     288.041m
1.816n           198.702m     127.476m     288.044m
1.924n           198.716m      128.02m     288.046m
2.154n           198.728m     128.375m     288.049m
2.216n           198.729m     128.413m     288.049m
2.218n           198.733m     128.534m      288.05m

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.135
V_fixture_max = 3.465
| time             V(typ)       V(min)       V(max)
0                 3.10084      3.00735      3.17981
2p                3.10057      3.00715      3.17947
8p                 3.1001      3.00682      3.17897
12p               3.09989      3.00651        3.179
14p               3.09982      3.00629      3.17938
16p               3.10068      3.00672       3.1812
18p               3.10167       3.0071      3.18232
20p               3.10238      3.00744      3.18252
22p               3.10268      3.00782       3.1825
24p               3.10278      3.00815      3.18238
30p               3.10262      3.00853      3.18197
40p               3.10233      3.00848      3.18144
98p               3.10088       3.0079      3.17781
120p              3.10035      3.00771      3.17691
156p              3.09952      3.00742      3.17611
174p              3.09915      3.00729      3.17593
186p              3.09892       3.0072      3.17615
198p              3.09872      3.00712       3.1768
210p              3.09854      3.00704      3.17791
222p              3.09838      3.00696       3.1795
234p              3.09824      3.00688      3.18156
246p              3.09812      3.00681      3.18407
258p              3.09801      3.00673        3.187
270p              3.09793      3.00666      3.19034
282p               3.0979      3.00659      3.19412
294p              3.09796      3.00652      3.19833
304p               3.0981      3.00647      3.20222
314p              3.09836      3.00641      3.20648
324p              3.09872      3.00636      3.21117
332p              3.09911      3.00631      3.21528
340p              3.09958      3.00627      3.21976
348p              3.10013      3.00622      3.22466
354p               3.1006      3.00619      3.22866
360p              3.10112      3.00616      3.23297
366p              3.10169      3.00612       3.2376
374p              3.10253      3.00608      3.24422
382p              3.10345      3.00604      3.25126
388p              3.10419      3.00601      3.25702
392p              3.10472      3.00598       3.2612
396p              3.10526      3.00596      3.26568
400p              3.10583      3.00594      3.27048
404p              3.10642      3.00592      3.27559
408p              3.10703       3.0059      3.28098
412p              3.10766      3.00588      3.28665
418p              3.10865      3.00585      3.29563
424p              3.10969      3.00582      3.30516
430p              3.11078      3.00578      3.31523
436p              3.11192      3.00575      3.32583
442p              3.11311      3.00572      3.33689
448p              3.11436       3.0057      3.34834
460p              3.11703      3.00564       3.3719
468p              3.11895       3.0056      3.38754
472p              3.11996      3.00559      3.39513
476p              3.12099      3.00557      3.40244
480p              3.12206      3.00555      3.40936
482p              3.12261      3.00555      3.41264
484p              3.12316      3.00554      3.41576
486p              3.12373      3.00553      3.41871
488p               3.1243      3.00552      3.42147
490p              3.12488      3.00552      3.42403
492p              3.12547      3.00551      3.42637
494p              3.12608       3.0055      3.42847
496p              3.12669       3.0055      3.43034
498p              3.12731      3.00549      3.43197
500p              3.12795      3.00549      3.43337
502p              3.12859      3.00548      3.43457
512p              3.13199      3.00546      3.43952
514p              3.13271      3.00546      3.44032
516p              3.13344      3.00546      3.44091
520p              3.13494      3.00545      3.44176
526p               3.1373      3.00546      3.44261
534p              3.14068      3.00547      3.44332
544p              3.14527       3.0055      3.44381
554p               3.1503      3.00555      3.44412
564p              3.15572      3.00562      3.44438
572p              3.16036       3.0057       3.4446
580p              3.16539       3.0058      3.44485
588p              3.17085      3.00592      3.44515
596p              3.17675      3.00606       3.4455
604p              3.18306      3.00622      3.44592
612p              3.18977      3.00641      3.44643
620p              3.19689      3.00661      3.44702
628p              3.20439      3.00684      3.44772
638p              3.21422      3.00716      3.44874
656p              3.23261      3.00783      3.45096
668p              3.24482      3.00834      3.45261
676p              3.25261      3.00872      3.45373
682p              3.25813      3.00902      3.45456
688p              3.26324      3.00933      3.45537
692p              3.26637      3.00955      3.45589
696p              3.26925      3.00977       3.4564
700p              3.27183         3.01      3.45688
704p              3.27409      3.01023      3.45735
708p              3.27602      3.01048       3.4578
712p              3.27762      3.01073      3.45823
716p              3.27892      3.01098      3.45864
726p              3.28145      3.01165      3.45956
732p              3.28277      3.01207      3.46006
738p              3.28353      3.01251      3.46051
750p              3.28441      3.01343      3.46129
766p              3.28504      3.01476      3.46212
794p              3.28551      3.01737      3.46313
822p              3.28591       3.0204      3.46375
848p              3.28652      3.02366      3.46412
872p              3.28742      3.02713      3.46435
894p              3.28857      3.03078       3.4645
914p              3.28988      3.03457       3.4646
932p              3.29118      3.03841      3.46467
950p              3.29251      3.04269      3.46473
968p              3.29377      3.04743      3.46477
984p              3.29478      3.05208       3.4648
1n                3.29567      3.05718      3.46483
1.016n            3.29643      3.06277      3.46485
1.032n            3.29707      3.06883      3.46487
1.05n             3.29766      3.07616      3.46489
1.078n            3.29835       3.0882      3.46491
1.104n             3.2988      3.09938      3.46493
1.118n            3.29899      3.10504      3.46494
1.13n             3.29913      3.10952      3.46494
1.14n             3.29923      3.11289      3.46495
1.15n             3.29931      3.11585      3.46495
1.16n             3.29939      3.11834      3.46496
1.17n             3.29945      3.12034      3.46496
1.18n             3.29951      3.12185      3.46496
1.192n            3.29957      3.12317      3.46497
1.208n            3.29964      3.12449      3.46497
1.222n            3.29969      3.12507      3.46497
1.252n            3.29977      3.12566      3.46498
1.366n            3.29992      3.12651      3.46499
1.416n            3.29995      3.12733      3.46499
1.474n            3.29997      3.12884        3.465
1.568n            3.29998       3.1316        3.465
1.628n            3.29999      3.13289        3.465
1.696n            3.29999      3.13382        3.465
1.786n                3.3      3.13447        3.465
1.934n                3.3      3.13485        3.465
1.966n                3.3      3.13489        3.465
1.968n                3.3        3.135        3.465

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time             V(typ)       V(min)       V(max)
0                198.733m     128.534m      288.05m
12p              199.092m     128.834m     288.467m
14p              199.222m     128.984m      288.54m
16p              199.061m     128.833m     287.664m
18p              198.867m     128.717m     286.978m
20p              198.552m      128.67m     286.707m
22p              198.254m     128.645m     286.769m
26p              197.985m     128.466m     287.348m
32p              198.174m      128.18m     288.288m
42p              198.797m      128.18m     289.395m
54p              199.392m     128.432m     290.223m
78p              200.098m     128.867m     291.169m
94p              200.337m     129.065m     291.384m
108p             200.487m     129.194m     291.144m
122p             200.604m     129.291m     290.496m
136p             200.653m     129.364m     289.445m
152p             200.604m     129.425m     287.769m
168p             200.438m      129.47m     285.604m
184p             200.151m     129.502m     282.961m
200p             199.747m      129.52m     279.826m
214p             199.301m     129.522m     276.643m
228p             198.771m     129.508m     272.996m
240p             198.252m     129.484m     269.442m
252p             197.677m     129.447m     265.425m
262p             197.155m     129.407m     261.644m
272p             196.594m     129.359m     257.373m
280p             196.119m     129.314m     253.746m
284p             195.873m      129.29m     251.643m
288p              195.62m     129.264m     249.145m
292p             195.362m     129.236m     246.196m
294p              195.23m     129.222m     244.538m
296p             195.097m     129.208m     242.752m
298p             194.963m     129.193m     240.833m
300p             194.827m     129.178m     238.778m
302p             194.689m     129.162m     236.586m
304p              194.55m     129.147m     234.257m
308p             194.267m     129.114m     229.205m
312p             193.978m      129.08m     223.666m
316p             193.682m     129.045m     217.704m
320p              193.38m     129.008m     211.391m
326p             192.915m     128.951m     201.424m
334p             192.271m      128.87m     187.553m
354p             190.535m     128.647m     152.288m
364p             189.593m     128.524m     135.068m
372p               188.8m      128.42m     121.644m
380p             187.969m     128.312m     108.609m
386p              187.32m     128.228m     99.1488m
392p             186.647m     128.142m     90.0161m
398p             185.948m     128.052m     81.2667m
404p             185.221m     127.961m     72.9552m
410p             184.466m     127.867m     65.1297m
416p             183.679m     127.771m      57.829m
422p              182.86m     127.673m     51.0811m
428p             182.004m     127.572m     44.9031m
434p             181.111m     127.469m     39.3012m
440p             180.177m     127.364m     34.2722m
446p             179.199m     127.256m     29.8039m
452p             178.172m     127.147m     25.8762m
458p             177.094m     127.035m      22.461m
464p             175.958m     126.921m      19.523m
470p             174.759m     126.805m     17.0186m
476p             173.494m     126.687m     14.8943m
484p             171.716m     126.526m     12.5285m
496p             168.841m     126.278m     9.29075m
504p             166.563m     126.108m      6.4373m
506p             165.928m     126.065m      5.8611m
508p             165.265m     126.022m     5.46191m
514p             163.094m     125.891m     4.83363m
520p             160.634m     125.757m     4.38886m
526p             157.873m     125.622m     3.99615m
534p             153.738m     125.438m     3.54281m
542p             149.123m     125.251m     3.15736m
550p             144.092m     125.059m      2.8285m
560p              137.32m     124.815m      2.4828m
572p              128.65m     124.514m     2.14447m
588p             116.494m     124.098m     1.79145m
634p             80.5749m     122.805m     1.15675m
650p             68.4322m     122.317m      1.0148m
662p             59.6748m     121.937m      924.84u
674p             51.3555m     121.543m     846.161u
684p              44.851m     121.204m     787.777u
694p              38.809m     120.855m     734.934u
702p             34.3459m     120.568m     696.145u
710p             30.2348m     120.273m       660.1u
718p             26.4882m      119.97m     626.521u
726p             23.1112m     119.658m     595.167u
734p             20.1007m     119.338m     565.827u
742p             17.4465m     119.009m     538.318u
752p             14.6024m     118.583m     506.265u
762p             12.2369m      118.14m     476.552u
774p             9.92807m     117.586m     443.657u
802p             5.48374m     116.178m     376.873u
810p             4.19618m     115.743m     360.001u
816p             3.60872m     115.406m     347.916u
832p             2.85159m      114.46m     317.881u
866p             1.88843m     112.177m     263.213u
900p             1.30456m     109.441m      218.67u
928p             991.894u     106.782m     188.061u
948p              828.37u     104.504m     168.997u
966p             711.492u     102.017m     153.574u
984p             616.387u     99.0436m     139.616u
1.002n           538.131u       95.58m     126.971u
1.02n            473.036u      91.654m     115.507u
1.04n            412.788u     86.8021m     104.012u
1.062n            357.95u     80.9562m     92.7152u
1.088n           304.951u     73.5108m     80.9666u
1.124n           247.123u      62.587m     67.1539u
1.188n           174.028u     42.7506m     48.2141u
1.214n           151.793u     35.0691m     42.1559u
1.236n           135.459u     29.0053m     37.6325u
1.256n           122.284u     23.9708m     33.9456u
1.274n           111.615u     19.9043m     30.9389u
1.292n           101.943u     16.3213m     28.1998u
1.31n            93.1591u     13.2392m     25.7043u
1.328n           85.1719u     10.6502m     23.4304u
1.346n           77.9005u     8.52173m     21.3584u
1.366n           70.5749u     6.62577m      19.271u
1.392n           62.1041u      4.7056m     16.8602u
1.426n           52.5792u     2.67008m     14.1575u
1.444n           48.1559u     1.96971m     12.9072u
1.478n           40.8068u     1.36064m     10.8392u
1.554n           28.2208u     710.725u     7.33765u
1.686n           14.9107u     269.547u     3.72772u
1.822n           7.73953u     117.649u      1.8562u
1.824n            1.0081n     17.1503n     2.12829n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.135
V_fixture_max = 3.465
| time             V(typ)       V(min)       V(max)
0                     3.3        3.135        3.465
6p                3.30007      3.13502      3.46516
12p               3.30032      3.13523      3.46547
14p               3.30048      3.13539      3.46564
18p               3.30035      3.13526      3.46447
20p               3.30013      3.13524      3.46409
22p               3.29987      3.13524      3.46391
28p               3.29942      3.13502      3.46398
38p               3.29941      3.13469       3.4643
58p               3.29965       3.1347      3.46464
88p               3.29985      3.13482      3.46507
198p              3.30043        3.135      3.46732
226p               3.3006      3.13505      3.46823
244p               3.3007      3.13508      3.46916
258p              3.30077      3.13511      3.47026
268p              3.30083      3.13513       3.4714
280p               3.3009      3.13515      3.47343
286p              3.30093      3.13516      3.47409
290p              3.30095      3.13516      3.47421
294p              3.30097      3.13517        3.474
298p                3.301      3.13518      3.47338
300p              3.30101      3.13518      3.47288
302p              3.30102      3.13518      3.47226
304p              3.30103      3.13519      3.47148
306p              3.30105      3.13519      3.47056
308p              3.30106      3.13519      3.46948
310p              3.30107       3.1352      3.46823
312p              3.30108       3.1352      3.46682
314p              3.30109      3.13521      3.46523
316p              3.30111      3.13521      3.46346
318p              3.30112      3.13521      3.46152
320p              3.30113      3.13522       3.4594
322p              3.30115      3.13522      3.45711
324p              3.30116      3.13522      3.45464
326p              3.30117      3.13522        3.452
328p              3.30119      3.13523       3.4492
330p               3.3012      3.13523      3.44624
332p              3.30122      3.13523      3.44313
334p              3.30123      3.13524      3.43987
336p              3.30124      3.13524      3.43647
340p              3.30127      3.13525      3.42929
344p               3.3013      3.13525      3.42167
348p              3.30134      3.13526      3.41366
354p              3.30139      3.13527      3.40111
362p              3.30146      3.13528      3.38377
372p              3.30156       3.1353      3.36191
378p              3.30162      3.13531      3.34909
384p              3.30169      3.13531      3.33673
388p              3.30174      3.13532      3.32884
392p               3.3018      3.13533      3.32126
396p              3.30185      3.13533      3.31402
400p              3.30191      3.13534      3.30714
404p              3.30197      3.13534      3.30063
408p              3.30204      3.13535      3.29449
412p              3.30211      3.13535       3.2887
416p              3.30218      3.13536      3.28326
420p              3.30226      3.13537      3.27814
424p              3.30235      3.13537      3.27333
428p              3.30244      3.13538       3.2688
434p              3.30258      3.13538      3.26248
440p              3.30275      3.13539      3.25665
446p              3.30293       3.1354      3.25125
452p              3.30313      3.13541       3.2462
460p              3.30344      3.13542      3.23989
470p              3.30389      3.13543       3.2325
484p              3.30476      3.13545      3.22269
498p              3.30565      3.13547      3.21319
508p              3.30588      3.13548      3.20673
514p              3.30575      3.13549       3.2032
520p              3.30535       3.1355       3.2001
526p              3.30464       3.1355      3.19748
532p              3.30355      3.13551      3.19516
538p              3.30204      3.13552      3.19275
544p              3.30007      3.13553      3.18976
546p               3.2993      3.13553      3.18883
548p              3.29848      3.13553      3.18811
550p               3.2976      3.13554       3.1876
554p              3.29567      3.13554      3.18697
560p              3.29234      3.13555      3.18629
566p               3.2885      3.13556      3.18571
572p              3.28416      3.13557       3.1852
578p              3.27936      3.13558      3.18474
584p              3.27412      3.13559      3.18434
590p              3.26849       3.1356      3.18398
596p              3.26254      3.13561      3.18365
604p              3.25419      3.13562      3.18328
616p              3.24107      3.13564       3.1828
634p               3.2211      3.13567      3.18224
644p              3.21039      3.13569      3.18199
652p              3.20224      3.13571      3.18181
660p              3.19454      3.13573      3.18165
666p              3.18911      3.13574      3.18154
672p              3.18399      3.13576      3.18144
678p              3.17917      3.13577      3.18135
684p              3.17466      3.13579      3.18127
690p              3.17045      3.13581      3.18119
698p              3.16528      3.13583      3.18109
706p              3.16056      3.13585        3.181
714p              3.15625      3.13588      3.18091
724p              3.15136      3.13591      3.18082
734p              3.14693      3.13595      3.18074
746p               3.1421        3.136      3.18064
760p              3.13696      3.13606      3.18055
778p              3.13087      3.13616      3.18045
808p              3.12137      3.13635       3.1803
826p              3.11595       3.1365      3.18024
836p              3.11328      3.13659       3.1802
862p              3.10726      3.13689      3.18013
868p              3.10628      3.13697      3.18011
876p              3.10556      3.13709      3.18009
896p              3.10443      3.13743      3.18005
926p              3.10331      3.13803         3.18
950p              3.10271      3.13826      3.17996
968p              3.10237      3.13803      3.17994
984p              3.10213      3.13738      3.17993
998p              3.10196      3.13633      3.17991
1.01n             3.10183      3.13501       3.1799
1.022n            3.10173      3.13325       3.1799
1.034n            3.10163        3.131      3.17989
1.044n            3.10156      3.12873      3.17988
1.054n             3.1015      3.12611      3.17988
1.066n            3.10143      3.12249      3.17987
1.078n            3.10137      3.11838      3.17986
1.09n             3.10132      3.11381      3.17986
1.104n            3.10126      3.10799      3.17985
1.12n             3.10121      3.10083      3.17985
1.168n            3.10109      3.07815      3.17984
1.184n            3.10106      3.07095      3.17983
1.198n            3.10104      3.06506      3.17983
1.212n            3.10102      3.05963      3.17983
1.226n              3.101      3.05471      3.17983
1.24n             3.10098      3.05029      3.17982
1.254n            3.10097      3.04636      3.17982
1.268n            3.10096      3.04286      3.17982
1.284n            3.10094      3.03935      3.17982
1.302n            3.10093      3.03591      3.17982
1.322n            3.10092      3.03259      3.17982
1.346n            3.10091      3.02912      3.17982
1.378n            3.10089      3.02507      3.17981
1.448n            3.10087      3.01714      3.17981
1.482n            3.10087      3.01346      3.17981
1.502n            3.10086      3.01166      3.17981
1.518n            3.10086      3.01067      3.17981
1.542n            3.10086      3.00983      3.17981
1.588n            3.10085      3.00892      3.17981
1.654n            3.10085      3.00818      3.17981
1.758n            3.10085      3.00767      3.17981
1.884n            3.10085      3.00746      3.17981
1.886n            3.10084      3.00735      3.17981

[End]
