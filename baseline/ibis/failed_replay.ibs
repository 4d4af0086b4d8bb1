[IBIS Ver]     5.1
[File Name]    failed_replay.ibs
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

  sg13g2_IOPadOut16mA V-T points: linear interpolation between them stays within
  this share of the table's least swing: rising to iovss 0.050%, rising to iovdd
  0.050%, falling to iovss 0.050%, falling to iovdd 0.050%.

  Models as extracted that missed replay against the transistor netlist, so
  bidirpadwatch.ibs leaves them out (typ) or writes their column NA (min, max).
  They are unsigned.

  sg13g2_IOPadOut16mA typ: delay misses by -5.4% (-45.2 ps) into 300ohm, falling
  edge, bound 5% or 2 ps.

  sg13g2_IOPadOut16mA max: delay misses by -7.1% (-38.4 ps) into 300ohm, falling
  edge, bound 5% or 2 ps.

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
1       out16ma_pad             sg13g2_IOPadOut16mA

[Model]        sg13g2_IOPadOut16mA
Model_type     Output
Polarity       Non-Inverting
| variable            typ          min          max
C_comp           161.232f      168.99f     154.207f

[Temperature Range]              25        125        -40
[Voltage Range]                 3.3      3.135      3.465
[Pullup Reference]              3.3      3.135      3.465
[Pulldown Reference]              0          0          0
[POWER Clamp Reference]         3.3      3.135      3.465
[GND Clamp Reference]             0          0          0

[Pulldown]
| Voltage          I(typ)       I(min)       I(max)
-3.465           -17.505m    -13.7515m     -21.545m
-2.025          -18.8357m    -13.7118m    -24.2963m
-1.245          -16.7873m    -11.6048m    -22.3326m
-755m           -12.8121m    -8.51356m    -17.5849m
-460m           -8.53563m    -5.60457m    -11.9016m
-70m            -1.32145m    -848.188u    -1.87917m
0                -5.2387f     -634.88f      -7.091f
5m               93.6967u     59.9242u     133.624u
195m             3.51096m     2.23124m     5.03271m
460m             7.50891m      4.7562m     10.7956m
810m             11.1066m     7.04499m     15.9668m
1.355            13.8926m     8.85541m     19.9342m
2.35             15.5125m     9.94551m     22.2026m
2.355            15.5164m     9.94823m      22.208m
2.515            15.6317m     10.0282m     22.3661m
2.52              15.635m     10.0305m     22.3707m
2.63             15.7036m     10.0785m     22.4643m
2.635            15.7065m     10.0805m     22.4683m
5.04             17.3591m      11.198m     24.7168m
5.775            19.9888m     12.7779m     28.8349m
5.915            20.9338m     13.2863m     31.8239m
6.14             23.9471m     14.3528m     34.3197m
6.825            30.6134m      19.581m     43.1978m
6.93             31.8095m     20.3389m     44.8878m

[Pullup]
| Voltage          I(typ)       I(min)       I(max)
-3.465           31.6893m     16.9991m     43.4618m
-1.935            23.492m     13.5909m     33.0615m
-1.085           16.1288m     9.62885m     22.9071m
-635m            10.5207m      6.4323m     14.8208m
-280m            4.51906m     2.90371m     6.29512m
-40m             613.899u     398.264u     854.758u
0                 41.446f       -0.86f       0.167f
5m              -75.9839u    -49.3677u    -105.795u
210m            -3.04587m    -1.99102m     -4.2419m
560m            -7.37453m    -4.84629m    -10.3088m
995m            -11.1944m    -7.34901m    -15.7928m
1.63            -14.0829m    -9.18867m    -20.1328m
2.355           -15.3671m    -9.98408m    -22.1466m
2.36            -15.3723m    -9.98732m     -22.155m
2.52            -15.5253m    -10.0815m    -22.3977m
2.525           -15.5296m    -10.0841m    -22.4046m
2.625           -15.6112m    -10.1343m     -22.534m
2.63             -15.615m    -10.1367m    -22.5401m
6.04            -17.1416m    -11.2136m    -24.6191m
6.89            -19.9065m    -13.2402m    -28.0639m
6.93            -20.1395m    -13.4055m     -28.365m

[GND Clamp]
| Voltage          I(typ)       I(min)       I(max)
-3.465          -37.1929m    -32.5824m    -42.6847m
-1.57           -9.26872m    -8.61588m     -10.765m
-1.095          -3.32064m    -3.59638m    -3.76474m
-940m           -1.71382m    -2.18458m    -1.92594m
-855m           -1.01045m    -1.48693m    -1.28524m
-755m           -529.135u    -779.523u    -737.159u
-645m           -202.389u    -271.651u    -258.755u
-500m           -17.4554u    -41.2204u    -16.9912u
0               -40.1466p    -1.51775n    -164.791p
5m              -39.8253p      -1.509n    -163.286p
505m             77.8661p    -380.526p    -52.4817p
510m             78.3827p    -376.498p    -51.7963p
775m             107.022p    -150.928p    -22.6881p
780m             107.594p    -146.423p    -22.2551p
1.105            148.501p     169.758p    -344.168f
1.11             149.198p     175.012p    -80.6938f
2.35             430.938p     1.99988n     57.9423p
2.355            432.692p     2.00996n     58.2603p
2.515            492.541p     2.34805n     69.1698p
2.52             494.533p     2.35911n      69.535p
2.63             540.355p     2.61074n     77.9766p
2.635            542.532p     2.62257n     78.3796p
3.13             805.838p     4.62341n     128.581p
3.135             809.05p     4.74199n     129.212p
3.295            920.394p            0     151.011p
3.3               924.42p            0     151.746p
3.465                   0            0     178.047p
3.47                    0            0            0
6.93                    0            0            0

[POWER Clamp]
| Voltage          I(typ)       I(min)       I(max)
-3.465           89.3762m     86.2615m     95.6014m
-1.6             23.7349m     26.2031m     24.2973m
-1.07            7.29962m     10.6376m     6.72504m
-950m            4.07808m     7.38121m     3.48434m
-890m            2.71226m     5.82907m     2.39089m
-835m            1.75183m      4.4728m     1.77671m
-775m            1.13185m      3.0924m     1.26263m
-700m            680.139u     1.59791m     756.483u
-645m            442.138u     842.484u     476.048u
-580m            236.258u     384.563u     238.179u
-450m            31.6919u       80.77u     21.3268u
-15m             937.133p     5.20447n     180.658p
0                       0            0            0
5m                      0            0            0
500m                    0            0            0
505m                    0            0            0
780m                    0            0            0
785m                    0            0            0
1.11                    0            0            0
1.115                   0            0            0
2.355                   0            0            0
2.36                    0            0            0
2.52                    0            0            0
2.525                   0            0            0
2.625                   0            0            0
2.63                    0            0            0
3.13                    0            0            0
3.135                   0            0            0
3.295                   0            0            0
3.3                     0            0            0
3.46                    0            0            0
3.465                   0            0            0
6.93                    0            0            0

| Chapter's diode-only subtraction, typ: ESD diodes carry -0.954 mA of -34.718
| mA (2.7%) at -3.300 V and 1.163 mA of 83.277 mA (1.4%) at 6.600 V.
| Chapter's diode-only subtraction, min: ESD diodes carry -0.929 mA of -28.256
| mA (3.3%) at -3.135 V and 1.129 mA of 75.343 mA (1.5%) at 6.270 V.
| Chapter's diode-only subtraction, max: ESD diodes carry -0.996 mA of -42.685
| mA (2.3%) at -3.465 V and 1.216 mA of 95.601 mA (1.3%) at 6.930 V.

[Ramp]
| variable            typ          min          max
dV/dt_r          0.4659/446.11p   0.3041/631.5p  0.6645/352.64p
dV/dt_f          0.4690/529.21p  0.3024/720.17p  0.6662/412.34p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time             V(typ)       V(min)       V(max)
0                1.03611n     47.4567n     3.52603n
12p             -857.198u    -557.227u    -1.08081m
14p             -1.14831m    -835.145u    -1.25228m
20p             -413.359u    -710.335u    -102.003u
40p              20.5893u    -4.63055u     142.066u
172p             249.125u     88.5679u      127.47u
328p            -306.959u     125.897u    -3.46383m
412p            -1.50636m     133.288u    -6.42445m
458p             -2.2485m     128.363u    -9.28936m
492p            -2.83104m     111.141u    -12.8485m
518p            -3.31482m     78.1249u    -13.5578m
542p            -3.81187m     25.4586u    -12.3678m
564p            -4.33033m    -42.7999u    -9.49231m
584p            -4.86978m    -120.849u    -5.11504m
602p            -5.41898m    -203.185u     571.245u
618p            -5.95864m    -285.159u     7.35196m
632p            -6.46878m    -363.054u     14.9039m
646p            -7.01849m    -446.169u     24.2733m
658p            -7.54332m    -521.184u     34.0406m
668p            -8.05491m    -586.127u     43.6413m
678p             -8.6644m    -653.101u     54.8117m
688p            -9.35041m    -721.952u     67.8255m
696p            -9.90145m     -778.29u     79.7739m
704p            -10.4069m    -835.671u     93.2685m
712p            -10.8378m    -894.035u     108.447m
720p            -11.1798m    -953.328u     125.346m
730p            -11.4735m    -1.02868m     148.478m
742p            -11.6241m    -1.12081m     176.572m
758p            -11.4705m     -1.2464m     211.328m
790p            -9.84039m    -1.50666m     276.053m
820p            -6.45197m    -1.76226m     337.314m
846p            -1.74151m    -1.99473m      391.31m
870p             4.40811m    -2.22094m     441.791m
892p             11.8994m      -2.441m       488.3m
912p               20.56m    -2.65448m     530.463m
930p             30.1437m    -2.86008m      568.05m
946p             40.3296m    -3.05557m     600.978m
962p             52.3297m    -3.26489m      633.28m
976p             64.5146m     -3.4607m     660.905m
990p             78.4353m    -3.66942m     687.826m
1.004n            94.196m    -3.89189m     713.948m
1.024n           118.912m    -4.23491m     749.713m
1.042n           140.033m    -4.57051m     780.187m
1.06n            159.843m    -4.93432m     808.918m
1.078n            179.82m    -5.33215m      835.83m
1.096n           200.051m    -5.77288m     860.883m
1.114n           220.524m    -6.26039m     884.077m
1.132n           241.238m    -6.77713m      905.44m
1.15n            262.175m    -7.27842m     925.029m
1.168n           283.298m    -7.70985m     942.922m
1.188n           306.921m    -8.05376m     960.927m
1.208n           330.613m    -8.21628m     977.091m
1.23n             356.63m    -8.15278m     992.924m
1.252n           382.454m     -7.8061m      1.00691
1.276n           410.223m    -7.06957m      1.02027
1.302n           439.607m    -5.80222m      1.03279
1.33n            470.167m     -3.8251m       1.0443
1.36n            501.366m    -909.704u      1.05468
1.39n            530.696m     2.94461m      1.06336
1.418n           556.205m     7.50758m      1.07018
1.446n           579.806m       13.13m      1.07594
1.474n           601.455m     19.9498m      1.08082
1.502n            621.16m     28.1159m      1.08494
1.53n            638.977m     37.7823m      1.08843
1.56n             656.07m     49.9756m      1.09157
1.588n           670.281m     63.2429m      1.09403
1.62n            684.628m     80.6405m      1.09638
1.654n            697.87m     98.6097m      1.09843
1.69n            709.903m     117.006m       1.1002
1.728n           720.671m     136.888m      1.10169
1.77n            730.602m     159.369m      1.10299
1.816n           739.492m     184.463m      1.10408
1.868n           747.506m     213.128m        1.105
1.928n           754.631m     246.025m      1.10577
1.998n           760.767m     283.209m      1.10637
2.056n           764.524m     312.279m      1.10671
2.11n            767.207m     337.436m      1.10694
2.16n             769.15m     358.824m      1.10709
2.21n            770.684m     378.244m      1.10721
2.26n            771.894m     395.657m      1.10729
2.31n             772.85m     411.103m      1.10736
2.362n            773.63m     425.187m       1.1074
2.416n            774.26m     437.838m      1.10744
2.474n            774.78m     449.412m      1.10747
2.536n           775.198m     459.762m      1.10749
2.604n           775.535m     469.067m      1.10751
2.68n            775.803m     477.367m      1.10752
2.766n           776.009m     484.622m      1.10753
2.864n           776.162m     490.764m      1.10753
2.982n           776.272m     495.964m      1.10753
3.128n           776.346m     500.138m      1.10754
3.32n             776.39m     503.289m      1.10754
3.604n           776.412m     505.437m      1.10754
3.914n           776.418m     506.311m      1.10754
3.916n           776.419m     506.791m      1.10754

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.135
V_fixture_max = 3.465
| time             V(typ)       V(min)       V(max)
0                 2.51831      2.63106      2.35462
12p                2.5173      2.63027      2.35357
14p               2.51716      2.63006      2.35372
18p               2.51834      2.63045      2.35598
24p               2.51988      2.63143      2.35718
38p               2.52034      2.63238      2.35731
68p               2.52012      2.63241      2.35591
140p              2.51781        2.632      2.34932
182p              2.51585      2.63155      2.34659
202p              2.51491       2.6313      2.34677
220p               2.5141      2.63107      2.34863
238p              2.51334      2.63082      2.35241
254p              2.51271      2.63059      2.35749
270p              2.51212      2.63036      2.36421
286p              2.51164      2.63012      2.37261
302p              2.51138      2.62987      2.38271
318p              2.51148      2.62962      2.39453
334p              2.51204      2.62937      2.40816
350p              2.51317      2.62911      2.42371
364p              2.51468      2.62888      2.43902
378p              2.51671      2.62865       2.4561
390p              2.51889      2.62845      2.47231
402p              2.52149      2.62824      2.49015
414p              2.52451      2.62804      2.50983
424p              2.52736      2.62787      2.52777
434p              2.53052       2.6277      2.54725
444p              2.53399      2.62754      2.56837
454p              2.53777      2.62737      2.59114
466p              2.54274      2.62717      2.62046
478p              2.54817      2.62698       2.6516
488p              2.55307      2.62683      2.67935
496p              2.55724      2.62671      2.70307
504p              2.56163      2.62659      2.72819
514p              2.56745      2.62646      2.76147
524p              2.57364      2.62634      2.79671
534p              2.58023      2.62625      2.83377
544p              2.58724      2.62618      2.87254
554p              2.59469      2.62614      2.91284
566p              2.60424      2.62613      2.96298
582p              2.61814      2.62623      3.03205
600p              2.63551      2.62649      3.11073
612p              2.64824      2.62677        3.162
622p              2.65959      2.62707      3.20299
630p              2.66919      2.62735      3.23425
638p              2.67926      2.62769      3.26389
646p              2.68981      2.62807      3.29167
652p              2.69803      2.62839      3.31114
658p              2.70653      2.62873      3.32933
664p              2.71528      2.62911      3.34612
670p              2.72429      2.62951       3.3614
676p              2.73352      2.62994      3.37507
682p              2.74298      2.63041      3.38704
688p              2.75264      2.63091      3.39727
694p              2.76253      2.63143      3.40578
700p              2.77265      2.63199      3.41263
706p              2.78303      2.63259      3.41801
714p              2.79732      2.63343      3.42336
726p              2.81973       2.6348      3.42936
736p              2.83932      2.63605      3.43242
752p              2.87225      2.63826      3.43561
768p              2.90695      2.64072      3.43793
788p              2.95234      2.64417      3.44004
830p              3.05065       2.6528      3.44298
848p               3.0914      2.65711      3.44392
862p              3.12161      2.66072      3.44456
876p              3.15009      2.66457      3.44516
888p              3.17281      2.66806      3.44564
900p              3.19367      2.67174      3.44609
910p              3.20941      2.67496      3.44646
920p              3.22349      2.67832      3.44681
930p              3.23577      2.68183      3.44715
940p              3.24613      2.68548      3.44748
950p              3.25457       2.6893      3.44781
960p              3.26115      2.69328      3.44813
970p              3.26607      2.69743      3.44845
984p              3.27091      2.70355      3.44888
998p              3.27427      2.71005      3.44932
1.024n            3.27751       2.7232      3.45012
1.052n            3.27973      2.73906        3.451
1.08n             3.28127      2.75678      3.45189
1.108n            3.28238      2.77635       3.4528
1.138n             3.2833      2.79928       3.4538
1.166n            3.28402      2.82249      3.45474
1.196n            3.28469      2.84935      3.45575
1.228n            3.28534      2.88007       3.4568
1.274n            3.28622      2.92675      3.45822
1.326n             3.2872      2.97974      3.45965
1.358n            3.28781      3.01076      3.46041
1.384n            3.28831      3.03424      3.46097
1.406n            3.28875      3.05244      3.46139
1.426n            3.28916      3.06735      3.46174
1.446n            3.28957      3.08043      3.46206
1.464n            3.28995       3.0905      3.46232
1.482n            3.29033      3.09885      3.46256
1.5n              3.29072      3.10547      3.46278
1.52n             3.29115      3.11093      3.46301
1.542n            3.29162      3.11499      3.46323
1.572n            3.29226      3.11834      3.46349
1.62n             3.29327      3.12067      3.46383
1.722n            3.29517      3.12292      3.46433
1.948n            3.29794      3.12507       3.4648
2.286n            3.29948       3.1284      3.46497
2.71n             3.29991      3.13236        3.465
3.158n            3.29999       3.1342        3.465
3.338n            3.29999      3.13452        3.465
3.34n                 3.3        3.135        3.465

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time             V(typ)       V(min)       V(max)
0                776.419m     506.791m      1.10754
14p              776.884m     507.169m       1.1081
22p              776.264m     507.013m      1.10639
32p              775.716m     506.559m      1.10706
66p              777.319m     506.773m      1.11015
104p             778.605m     507.426m      1.11233
132p             779.324m     507.795m       1.1121
158p             779.722m     508.072m         1.11
182p              779.74m     508.291m      1.10629
206p             779.367m     508.474m      1.10077
228p             778.656m     508.599m      1.09402
250p              777.58m     508.672m      1.08547
270p             776.279m     508.686m      1.07591
288p             774.845m     508.652m      1.06556
302p             773.556m     508.595m      1.05593
316p             772.113m     508.509m      1.04459
322p             771.447m     508.463m      1.03877
328p             770.752m     508.412m      1.03163
334p             770.027m     508.356m      1.02291
340p             769.273m     508.294m      1.01248
346p             768.489m     508.226m      1.00022
352p             767.674m     508.153m     985.998m
358p             766.828m     508.075m     969.716m
364p              765.95m     507.991m     951.306m
370p             765.039m     507.902m     930.766m
376p             764.095m     507.807m     908.177m
382p             763.118m     507.706m     883.703m
388p             762.105m       507.6m     857.585m
396p             760.698m      507.45m     820.737m
406p             758.846m      507.25m     772.586m
424p              755.23m     506.849m     684.909m
432p             753.498m     506.656m     647.259m
440p             751.682m     506.453m     611.171m
448p             749.779m      506.24m     576.977m
454p              748.29m     506.074m      552.69m
460p             746.747m     505.903m     529.609m
466p             745.146m     505.727m     507.733m
472p             743.483m     505.545m     487.036m
480p             741.166m     505.294m     461.199m
488p             738.725m     505.034m     437.246m
496p             736.147m     504.765m     415.024m
504p             733.417m     504.486m     394.376m
514p             729.765m     504.125m     370.547m
524p             725.806m     503.749m     348.661m
534p             721.496m     503.358m     328.473m
546p             715.834m     502.871m     306.191m
558p             709.321m     502.362m     285.734m
570p             701.231m     501.833m     266.847m
580p             692.974m     501.376m     252.153m
590p             683.209m     500.904m     238.299m
600p              671.84m     500.417m     225.201m
610p             658.792m     499.915m     212.785m
620p              644.02m     499.398m      200.99m
630p             627.547m     498.865m     189.764m
640p             609.471m     498.317m     179.061m
652p             585.927m     497.638m     166.857m
666p             556.509m     496.815m     153.432m
688p             508.246m     495.455m     133.947m
708p             464.924m     494.143m     117.793m
722p              436.08m     493.178m     107.304m
736p             408.917m     492.174m     97.4534m
750p              383.59m     491.127m     88.2165m
764p             360.104m     490.036m     79.5722m
778p             338.367m     488.897m      71.502m
794p             315.496m     487.533m     62.9614m
810p              294.51m     486.097m     55.1273m
828p              272.88m     484.388m     47.1322m
846p             253.072m      482.57m     39.9741m
866p             232.904m     480.409m     32.9638m
888p             212.635m     477.838m      26.344m
912p             192.474m     474.768m     20.3452m
938p             172.591m     471.077m     15.1664m
966p             153.127m     466.585m     10.9479m
996p             134.213m     461.031m     7.72665m
1.028n           115.981m     453.877m     5.31687m
1.054n           102.499m     446.413m     3.54957m
1.078n           91.0306m     437.684m     2.33549m
1.1n             81.2961m      427.93m     1.94012m
1.122n           72.2719m      416.45m     1.66457m
1.146n           63.2053m     402.045m     1.41163m
1.174n            53.614m     383.111m     1.16448m
1.21n            42.7763m     356.433m     909.255u
1.25n            32.6053m     325.533m     691.397u
1.292n           23.9102m     293.663m     519.534u
1.33n            17.6568m     266.501m     401.943u
1.366n           13.0095m     242.685m     315.793u
1.402n            9.4553m     220.809m     248.543u
1.44n            6.69475m     199.708m     193.424u
1.48n            4.60241m     179.492m     148.895u
1.522n           2.87892m     160.209m     113.412u
1.568n            1.7182m     141.082m     84.4208u
1.618n           1.27454m     122.354m     61.4582u
1.67n            973.385u     104.881m     44.3418u
1.726n           729.502u     88.1012m     31.3289u
1.784n           541.069u     72.7419m     21.9588u
1.844n           397.293u     58.8449m     15.2734u
1.906n           288.893u     46.4672m     10.5451u
1.97n            208.081u     35.6677m     7.22847u
2.036n           148.442u     26.4908m     4.92049u
2.106n           103.834u     18.7546m     3.28874u
2.182n           70.5002u     12.4303m     2.13515u
2.266n           45.9987u     7.56634m     1.33276u
2.366n           27.6992u     3.98715m      766.46n
2.498n           14.2038u     1.52206m     373.835n
2.756n           3.86731u     483.228u     95.9897n
2.76n            1.03612n     47.4567n     3.52604n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.135
V_fixture_max = 3.465
| time             V(typ)       V(min)       V(max)
0                     3.3        3.135        3.465
16p               3.30033      3.13524       3.4652
26p               3.29976      3.13517      3.46422
70p               3.29965      3.13471      3.46458
210p              3.30043      3.13494      3.46766
264p              3.30086      3.13506      3.47007
298p              3.30115      3.13514      3.47323
320p              3.30134       3.1352      3.47636
330p              3.30143      3.13522      3.47627
338p              3.30151      3.13524      3.47484
346p              3.30159      3.13526      3.47194
354p              3.30167      3.13528      3.46736
362p              3.30175       3.1353      3.46093
370p              3.30184      3.13532      3.45257
378p              3.30194      3.13534      3.44225
386p              3.30204      3.13536      3.43011
394p              3.30215      3.13538      3.41634
404p              3.30229      3.13541      3.39724
416p              3.30249      3.13544      3.37222
430p              3.30274      3.13547       3.3411
454p              3.30328      3.13553      3.28532
492p              3.30455      3.13562       3.1963
514p              3.30562      3.13568      3.14642
534p              3.30689      3.13573      3.10291
552p              3.30802      3.13577      3.06552
570p              3.30793      3.13582      3.02995
586p              3.30612      3.13586      2.99988
600p              3.30286       3.1359      2.97476
614p               3.2978      3.13594      2.95069
628p              3.29075      3.13598      2.92762
640p              3.28305      3.13601      2.90856
654p              3.27214      3.13606      2.88709
668p              3.25924       3.1361      2.86634
682p              3.24457      3.13615       2.8462
698p                3.226      3.13621       2.8238
718p              3.20075      3.13629      2.79649
746p              3.16313      3.13641      2.75905
806p              3.08076      3.13676      2.67955
836p              3.04124      3.13699       2.6397
862p              3.00869      3.13723      2.60546
888p                2.978      3.13753      2.57207
914p              2.94929      3.13789      2.54018
936p              2.92656      3.13826      2.51485
958p              2.90521       3.1387      2.49138
978p              2.88694      3.13915      2.47184
998p              2.86966      3.13963      2.45413
1.018n            2.85329         3.14      2.43829
1.038n            2.83772      3.14008      2.42433
1.058n            2.82286      3.13966      2.41219
1.078n             2.8086      3.13858      2.40182
1.1n              2.79349      3.13645       2.3923
1.122n            2.77886       3.1332      2.38461
1.148n            2.76206      3.12772      2.37754
1.174n            2.74562      3.12035      2.37217
1.2n              2.72941      3.11102      2.36761
1.226n            2.71334      3.09978      2.36343
1.254n            2.69615      3.08568      2.36141
1.284n            2.67788      3.06862      2.36002
1.322n            2.65513      3.04482      2.35867
1.37n             2.62769      3.01286      2.35744
1.408n            2.60765      2.98723      2.35673
1.444n            2.59056      2.96346      2.35623
1.478n            2.57636      2.94188      2.35586
1.51n             2.56484      2.92258      2.35559
1.544n            2.55455       2.9033      2.35537
1.578n            2.54616      2.88535       2.3552
1.614n            2.53918      2.86781      2.35506
1.656n            2.53312      2.84916      2.35494
1.7n              2.52849      2.83156      2.35485
1.748n            2.52454      2.81432      2.35478
1.798n            2.52253      2.79821      2.35473
1.86n             2.52125      2.78028      2.35469
1.934n            2.52025      2.76105      2.35466
2.036n             2.5194      2.73691      2.35464
2.178n             2.5188      2.70558      2.35463
2.28n             2.51859      2.68467      2.35462
2.356n            2.51849      2.67081      2.35462
2.424n            2.51844       2.6603      2.35462
2.49n              2.5184      2.65208      2.35462
2.558n            2.51837      2.64563      2.35462
2.634n            2.51835       2.6405      2.35462
2.728n            2.51833      2.63636      2.35462
2.828n            2.51832      2.63387      2.35462
3.034n            2.51831      2.63222      2.35462
3.276n            2.51831      2.63153      2.35462
3.278n            2.51831      2.63106      2.35462

[End]
