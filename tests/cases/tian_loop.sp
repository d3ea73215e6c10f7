* ---------------------------------------------------------------------------
* tian_loop.sp  two-pole follower loop broken by Tian's two probes
* ---------------------------------------------------------------------------
* x = -T(s) xf with T(s) = g1 r1 g2 r2 / ((1 + s r1 c1)(1 + s r2 (c2 + cg))):
* 1000 at DC, poles at 1 kHz and 1 MHz. The gate capacitance cg loads x
* only when the loop is closed, so a probe that ignored it would read the
* second pole 1.5 times too high.
.param g1 = 1m  r1 = 100k  c1 = {1/(2*3.141592653589793*1e3*100e3)}
.param g2 = 1m  r2 = 10k   c2 = {1/(2*3.141592653589793*1e6*10e3*1.5)}
.param cg = {c2/2}

* ---------------------------------------------------------------------------
* loop
* ---------------------------------------------------------------------------
Ga    a    0    xf   0    {g1}
Ra    a    0    {r1}
Ca    a    0    {c1}
Gb    0    x    a    0    {g2}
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
write loop_tian.raw v1 i1 v2 i2
.endc
.end
