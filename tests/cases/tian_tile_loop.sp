* ---------------------------------------------------------------------------
* tian_tile_loop.sp  follower-like loop held below 1 at low frequency
* ---------------------------------------------------------------------------
* x = -T(s) xf with T(s) = 100 (s/wh) / ((1 + s/wh)(1 + s/w1)(1 + s/w2)),
* fh = 10 kHz, f1 = 100 kHz, f2 = 20 MHz. |T| rises through 1 near 100 Hz,
* stays near 100 up to f1 and falls through 1 near 10 MHz, as a follower's
* return ratio does inside the tile. The gate holds a third of the
* capacitance at x.
.param g1 = 1m    r1 = 100k  c1 = {1/(2*3.141592653589793*1e5*100e3)}
.param rh = 100k  ch = {1/(2*3.141592653589793*1e4*100e3)}
.param g2 = 100u  r2 = 10k   c2 = {2/(3*2*3.141592653589793*2e7*10e3)}
.param cg = {c2/2}

* ---------------------------------------------------------------------------
* loop
* ---------------------------------------------------------------------------
Ga    a    0    xf   0    {g1}
Ra    a    0    {r1}
Ca    a    0    {c1}
Eb    ab   0    a    0    1
Ch    ab   h    {ch}
Rh    h    0    {rh}
Gb    0    x    h    0    {g2}
Rx    x    0    {r2}
Cx    x    0    {c2}
Cgf   xf   0    {cg}

* ---------------------------------------------------------------------------
* probes, as benches/loop.sp places them
* ---------------------------------------------------------------------------
Vp    x    xf   dc 0 ac 0
Ip    0    xf   dc 0 ac 0

.control
set num_threads=1
alter @vp[acmag] = 1
ac dec 50 10 100meg
let v1 = v(x)
let i1 = -i(vp)
set pass1 = $curplot
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 50 10 100meg
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x)
let i2 = -i(vp)
write loop_tian_tile.raw v1 i1 v2 i2
.endc
.end
