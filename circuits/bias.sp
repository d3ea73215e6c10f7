* ============================================================================
* bias.sp  UT/Rb reference, tail DACs and class-AB bias
* ============================================================================
*
* The V-to-I amplifier's input pair is ratioed 1:8 and runs in weak
* inversion on a tail taken from IREF, so its built-in offset n*UT*ln(8) is
* the PTAT voltage that the loop forces across Rb. I0 = n*UT*ln(8)/Rb.

* ----------------------------------------------------------------------------
* V-to-I core
* ----------------------------------------------------------------------------
* go is the amplifier output and g the gate of the Rb driver. The parent ties
* them, so that a loop bench can open the loop between the two ports.
.subckt bias_core iref go g vcas vdd vss

* IREF mirror and tail
XMR    iref iref vss  vss  sg13_lv_nmos w=2u  l=8u  m=2   $ 1 uA sunk
XMT    pb   iref vss  vss  sg13_lv_nmos w=2u  l=8u        $ 0.5 uA
XMPB   pb   pb   vdd  vdd  sg13_lv_pmos w=4u  l=4u        $ tail diode
XMPT   cs   pb   vdd  vdd  sg13_lv_pmos w=4u  l=4u        $ tail 0.5 uA

* ratioed pair, weak inversion, body on the common source
XMA    n2   y    cs   cs   sg13_lv_pmos w=8u  l=2u        $ 1 unit
* The eight units are separate instances, so that each has its own draw.
XMB1   n1   x    cs   cs   sg13_lv_pmos w=8u  l=2u        $ 8 units, ln(8)
XMB2   n1   x    cs   cs   sg13_lv_pmos w=8u  l=2u
XMB3   n1   x    cs   cs   sg13_lv_pmos w=8u  l=2u
XMB4   n1   x    cs   cs   sg13_lv_pmos w=8u  l=2u
XMB5   n1   x    cs   cs   sg13_lv_pmos w=8u  l=2u
XMB6   n1   x    cs   cs   sg13_lv_pmos w=8u  l=2u
XMB7   n1   x    cs   cs   sg13_lv_pmos w=8u  l=2u
XMB8   n1   x    cs   cs   sg13_lv_pmos w=8u  l=2u

* symmetrical OTA loads, long for gain
XMN1   n1   n1   vss  vss  sg13_lv_nmos w=8u  l=8u
XMN3   go   n1   vss  vss  sg13_lv_nmos w=8u  l=8u
XMN2   n2   n2   vss  vss  sg13_lv_nmos w=8u  l=8u
XMN4   pd   n2   vss  vss  sg13_lv_nmos w=8u  l=8u
XMPD   pd   pd   vdd  vdd  sg13_lv_pmos w=8u  l=8u        $ density of MP0
XMP5   go   pd   vdd  vdd  sg13_lv_pmos w=8u  l=8u

* Rb driver and return diode
* Rb returns to a diode rather than to vss, and the unit side of the pair
* senses the diode. This lifts the pair by one NMOS Vgs, which the loads
* need at 1.08 V and 0 C, and puts the driver's drain near the output pins.
XMP0   d0   g    vdd  vdd  sg13_lv_pmos w=2u  l=4u  m=4   $ 4 mirror units, I0
XMC0   x    vcas d0   vdd  sg13_lv_pmos w=2u  l=1u  m=4   $ shared cascode
XRB    x    y    vss       rhigh        w=0.5u l=47u      $ Rb, 152 kohm
XMY    y    y    vss  vss  sg13_lv_nmos w=4u  l=4u        $ I0 return

* cascode gate
* vcas sits one long-diode drop below vdd, about 0.15 V more than a cascode's
* Vsg, so every mirror unit keeps that much Vsd at the same level and the DAC
* drains can rise to within 0.25 V of vdd.
XMCS   vcas iref vss  vss  sg13_lv_nmos w=2u  l=8u        $ 0.5 uA
XMCD   vcas vcas vdd  vdd  sg13_lv_pmos w=0.5u l=8u       $ cascode gate diode

* compensation
* The mirrors alone put only about 3 pF on g, so this capacitor keeps g the
* dominant pole. It is MIM because a thin-oxide gate of this area leaks
* enough at 70 C to pull the loop off its PTAT voltage.
XCC    g    vdd       cap_cmim w=50u l=50u                $ 3.8 pF

* wire loads, estimated, dropped by the drawn cell
CWX    x    vss  5f
CWY    y    vss  5f
CWCS   cs   vss  3f
CWGO   go   vss  5f
CWVC   vcas vss  5f
.ends bias_core

* ----------------------------------------------------------------------------
* mirror cell
* ----------------------------------------------------------------------------
* k is the cell current in mirror units. The switch stays in the drain so that
* the gate load on g does not change with the code. An off cell runs into its
* keeper, which holds c one Vsg above ground: the off switch then sees almost
* no Vds, and its leakage at fast and 70 C no longer adds 3% to a tail at code
* 1. The keeper costs the off cells' current.
.subckt bias_cell g vcas en out vdd vss k=4
XMP    d    g    vdd  vdd  sg13_lv_pmos w={k*2e-6} l=4u    $ k mirror units
XMC    c    vcas d    vdd  sg13_lv_pmos w={k*2e-6} l=1u    $ cascode, shared gate
XMS    c    en   out  vss  sg13_lv_nmos w=0.3u l=0.5u      $ drain switch, small gate
XMK    vss  en   c    vdd  sg13_lv_pmos w=0.3u l=0.5u      $ keeper, small gate
.ends bias_cell

* ----------------------------------------------------------------------------
* 4-bit tail DAC
* ----------------------------------------------------------------------------
.subckt bias_dac g vcas b3 b2 b1 b0 out vdd vss k=4
X0     g    vcas b0   out  vdd  vss  bias_cell k={k}       $ bit 0
X1A    g    vcas b1   out  vdd  vss  bias_cell k={k}       $ bit 1
X1B    g    vcas b1   out  vdd  vss  bias_cell k={k}
X2A    g    vcas b2   out  vdd  vss  bias_cell k={k}       $ bit 2
X2B    g    vcas b2   out  vdd  vss  bias_cell k={k}
X2C    g    vcas b2   out  vdd  vss  bias_cell k={k}
X2D    g    vcas b2   out  vdd  vss  bias_cell k={k}
X3A    g    vcas b3   out  vdd  vss  bias_cell k={k}       $ bit 3
X3B    g    vcas b3   out  vdd  vss  bias_cell k={k}
X3C    g    vcas b3   out  vdd  vss  bias_cell k={k}
X3D    g    vcas b3   out  vdd  vss  bias_cell k={k}
X3E    g    vcas b3   out  vdd  vss  bias_cell k={k}
X3F    g    vcas b3   out  vdd  vss  bias_cell k={k}
X3G    g    vcas b3   out  vdd  vss  bias_cell k={k}
X3H    g    vcas b3   out  vdd  vss  bias_cell k={k}
.ends bias_dac

* ----------------------------------------------------------------------------
* mirrors on the driver gate
* ----------------------------------------------------------------------------
* One mirror unit (k = 1) is a quarter of I0, 0.12 uA at tt. The lsb
* parameters count units per code step of each tail.
.subckt bias_mirrors g vcas nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 t1 t2 t3 t4 q1 q2 q3 q4 vdd vss
+ lsb_t1=0.5 lsb_t23=0.5 lsb_t4=0.4

* tails of CV2 and CV3 follow N
XDT2   g vcas nf3 nf2 nf1 nf0 t2 vdd vss bias_dac k={lsb_t23}     $ CV2
XDT3   g vcas nf3 nf2 nf1 nf0 t3 vdd vss bias_dac k={lsb_t23}     $ CV3

* tail of CV4 follows (N + N0)/2
* CV4 serves the main loop at f0 and the damping loop at f0 N0/N, so its
* tail is the sum of half-weight DACs on both codes.
XDT4F  g vcas nf3 nf2 nf1 nf0 t4 vdd vss bias_dac k={lsb_t4/2}    $ half on N
XDT4D  g vcas nd3 nd2 nd1 nd0 t4 vdd vss bias_dac k={lsb_t4/2}    $ half on N0

* The summer's tail does not follow N, because the summer sits in the damping
* loop too, whose band edge reaches 8 f0 at N = 1 and N0 = 8. It is a DAC
* held at code 11, since one wide cell does not scale with W. Code 11 with
* Rt = 0.35 R trades the summer's margin at fast against its lag at N = 15.
XT1    g vcas vdd vss vdd vdd t1 vdd vss bias_dac k={lsb_t1}      $ summer, 11 steps

* class-AB bias, about 0.07 uA each
XQ1    g    vcas vdd  q1   vdd  vss  bias_cell k=0.5833
XQ2    g    vcas vdd  q2   vdd  vss  bias_cell k=0.5833
XQ3    g    vcas vdd  q3   vdd  vss  bias_cell k=0.5833
XQ4    g    vcas vdd  q4   vdd  vss  bias_cell k=0.5833

* wire loads, estimated, dropped by the drawn cell
CWG    g    vss  100f                                      $ gate bus
CWC    vcas vss  100f                                      $ cascode bus
CWT1   t1   vss  20f
CWT2   t2   vss  20f
CWT3   t3   vss  20f
CWT4   t4   vss  20f
CWQ1   q1   vss  20f
CWQ2   q2   vss  20f
CWQ3   q3   vss  20f
CWQ4   q4   vss  20f
.ends bias_mirrors

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
.subckt bias iref nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 t1 t2 t3 t4 q1 q2 q3 q4 vdd vss
+ lsb_t1=0.5 lsb_t23=0.5 lsb_t4=0.4
XCORE  iref g    g    vcas vdd  vss  bias_core
XMIR   g vcas nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 t1 t2 t3 t4 q1 q2 q3 q4 vdd vss
+      bias_mirrors lsb_t1={lsb_t1} lsb_t23={lsb_t23} lsb_t4={lsb_t4}
.ends bias

* ----------------------------------------------------------------------------
* bias of the tile, with the start-up hold's current
* ----------------------------------------------------------------------------
* The block benches keep bias without qs. With qs in the model bench's
* conveyor benches, gmin stepping met a singular matrix in CV4's bench at
* slow and the Z port read a negative conductance (design failures, F40).
.subckt bias_tile iref nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 t1 t2 t3 t4 q1 q2 q3 q4 qs vdd vss
+ lsb_t1=0.5 lsb_t23=0.5 lsb_t4=0.4
XCORE  iref g    g    vcas vdd  vss  bias_core
XMIR   g vcas nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 t1 t2 t3 t4 q1 q2 q3 q4 vdd vss
+      bias_mirrors lsb_t1={lsb_t1} lsb_t23={lsb_t23} lsb_t4={lsb_t4}

* start-up hold current, about 0.03 uA
* qs sets how long the hold keeps V1 and V2 at VCM, and follows UT/Rb as the
* follower tails do, so the hold is longest where the followers are slowest.
XQS    g    vcas vdd  qs   vdd  vss  bias_cell k=0.25
CWQS   qs   vss  20f
.ends bias_tile
