| no_model.ibs   clean.ibs without its [Model], the only pin on NC
[IBIS Ver]     5.1
[File Name]    no_model.ibs
[File Rev]     0.1.0
[Date]         2026-12-19
[Source]
  bidirpadwatch 0.1.0, ngspice runs of the IHP SG13G2 sg13g2_io pads
[Notes]
  Tables shortened from a written model of sg13g2_IOPadOut16mA. The I-V rows
  at 1.65 V, and at 2 V in [Pullup], are interpolated on the full tables. The
  first and last waveform points are the levels where the fixture load line
  meets the shortened I-V tables, and [Ramp] is taken from the shortened
  waveforms.

[Disclaimer]
  Test input for the IBIS checker. No measurement of silicon.

[Component]    sg13g2_io
[Manufacturer] IHP (SG13G2 open PDK)
[Package]
| variable            typ          min          max
R_pkg                   0           NA           NA
L_pkg                   0           NA           NA
C_pkg                   0           NA           NA

[Pin]   signal_name             model_name
1       out16ma_pad             NC

[End]
