* ---------------------------------------------------------------------------
* biquad_ideal.sp  ideal current-mode biquad for the bode post step
* ---------------------------------------------------------------------------
* Controlled sources model the loop h = -(i_in + i_lp + i_d), so that the
* post step reads a real ngspice file. f0 = g/(2 pi C), Q = g/gd.
.option seed=1
.param c  = 1n
.param g  = 60.5698e-6
.param gd = 60.5698e-6

* ---------------------------------------------------------------------------
* input and summing node
* ---------------------------------------------------------------------------
Iin   0    nin  dc 0 ac 1u
Vin   nin  sum  0
Vx    sum  0    0
Glpf  0    sum  v2 0  {g}
Gdf   0    sum  v1 0  {gd}

* ---------------------------------------------------------------------------
* integrators
* ---------------------------------------------------------------------------
F1    v1   0    Vx    1
C1    v1   0    {c}
G2    0    v2   v1 0  {g}
C2    v2   0    {c}

* ---------------------------------------------------------------------------
* outputs into 0 V ammeters
* ---------------------------------------------------------------------------
Glp   0    olp  v2 0  {g}
Vlp   olp  0    0
Gbp   0    obp  v1 0  {g}
Vbp   obp  0    0
Fhp   ohp  0    Vx    1
Vhp   ohp  0    0
Fbr   obr  0    Vx    1
Gbrl  0    obr  v2 0  {g}
Vbr   obr  0    0
Fap   oap  0    Vx    1
Gapl  0    oap  v2 0  {g}
Gapd  oap  0    v1 0  {gd}
Vap   oap  0    0

.control
set num_threads=1
ac dec 50 10 100meg
write bode.raw i(vin) i(vlp) i(vbp) i(vhp) i(vbr) i(vap)
.endc
.end
