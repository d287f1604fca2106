* ----------------------------------------------------------------------------
* bias.spice : constant-gm bias, trim DAC and bias lines
* ----------------------------------------------------------------------------
.subckt bias trim4 trim3 trim2 trim1 trim0 half vbn vbs vdd vss

* ----------------------------------------------------------------------------
* Beta multiplier core
* ----------------------------------------------------------------------------
* PMOS mirror
* Devices longer than 10 um are series stacks of equal segments on one
* gate, which keeps every segment inside the model's valid range.
XP1_1  d1    vp  p1_1  vdd sg13_lv_pmos w=9.6u  l=9u   ng=16    $ 1/f on vbs, low VDSAT at 1.08 V
XP1_2  p1_1  vp  vdd   vdd sg13_lv_pmos w=9.6u  l=9u   ng=16
XP2_1  vp    vp  p2_1  vdd sg13_lv_pmos w=9.6u  l=9u   ng=16    $ diode, twin of P1
XP2_2  p2_1  vp  vdd   vdd sg13_lv_pmos w=9.6u  l=9u   ng=16

* K = 8 pair
* M2 is split in two twins that share R1, so R1 carries 2 I. M2B sends its
* copy straight to the DAC diode at the same VDS as M2, which keeps the DAC
* ratio free of DIBL.
* M1 runs at about six times the current density of the gm cell pair, with
* gm/ID near 6 against the pair's 12 at 27 C. The pair's gm then follows
* 1/R1 over -40 to 105 C. At the pair's own density the core current still
* outran the fall of the pair's gm/ID, and the pair gm fell about 6 % over
* that range.
XM1_1  d1    g   m1_1  vss sg13_lv_nmos w=0.5u  l=10u           $ W/L 0.01, gm/ID near 6
XM1_2  m1_1  g   m1_2  vss sg13_lv_nmos w=0.5u  l=10u
XM1_3  m1_2  g   m1_3  vss sg13_lv_nmos w=0.5u  l=10u
XM1_4  m1_3  g   m1_4  vss sg13_lv_nmos w=0.5u  l=10u
XM1_5  m1_4  g   vss   vss sg13_lv_nmos w=0.5u  l=10u
XM2_1  vp    g   m2_1  vss sg13_lv_nmos w=4u    l=10u  ng=8     $ eight M1 fingers, K = 8
XM2_2  m2_1  g   m2_2  vss sg13_lv_nmos w=4u    l=10u  ng=8
XM2_3  m2_2  g   m2_3  vss sg13_lv_nmos w=4u    l=10u  ng=8
XM2_4  m2_3  g   m2_4  vss sg13_lv_nmos w=4u    l=10u  ng=8
XM2_5  m2_4  g   s2    vss sg13_lv_nmos w=4u    l=10u  ng=8
XM2B_1 vq    g   m2b_1 vss sg13_lv_nmos w=4u    l=10u  ng=8     $ twin of M2
XM2B_2 m2b_1 g   m2b_2 vss sg13_lv_nmos w=4u    l=10u  ng=8
XM2B_3 m2b_2 g   m2b_3 vss sg13_lv_nmos w=4u    l=10u  ng=8
XM2B_4 m2b_3 g   m2b_4 vss sg13_lv_nmos w=4u    l=10u  ng=8
XM2B_5 m2b_4 g   s2    vss sg13_lv_nmos w=4u    l=10u  ng=8
XR1  s2  vss vss rppd w=1u l=237u b=8                  $ 550 kohm, sets tt near code 14

* M1 gate follower
* The follower lifts VDS1 above VGS1. Its sink has its own diode rather than
* a gate on vsr, because the core current follows VDS1 through M1's output
* conductance and the vbs filter would drag it for tens of microseconds
* after power-up. VGS1 lies between 0.47 and 0.64 V over the corners. d1
* must leave VDSAT + 4 U_T to both P1 and M1, and at 1.08 V and 105 C the
* two together have only about 0.15 V to spare. M3's width splits it: at
* 16 um P1 keeps 6 mV beyond 4 U_T at slow and 105 C, and M1 14 mV at fast.
* CC holds the loop's dominant pole at d1. Without it the core falls into a
* relaxation oscillation of about 10 us once M1 runs in strong inversion,
* because d1 drops M1 out of saturation and M4 alone slews g back. g itself
* is a pole near 0.4 MHz (M3's source conductance against 425 um2 of gates),
* so CC puts the crossover at 0.2 to 0.3 MHz, well below it.
XM3  vdd d1  g   vss sg13_lv_nmos w=16u   l=1u  ng=2    $ weak inversion, sets d1 = g + VGS3
XCC  d1  vss cap_cmim w=20u   l=20u                    $ 0.6 pF, phase margin above 60 deg
XPF_1  vf    vp  pf_1  vdd sg13_lv_pmos w=2.4u  l=9u   ng=4     $ I / 4
XPF_2  pf_1  vp  vdd   vdd sg13_lv_pmos w=2.4u  l=9u   ng=4
XM11_1 vf    vf  m11_1 vss sg13_lv_nmos w=0.15u l=10u           $ diode, VGS >= 0.18 V at ff
XM11_2 m11_1 vf  m11_2 vss sg13_lv_nmos w=0.15u l=10u
XM11_3 m11_2 vf  vss   vss sg13_lv_nmos w=0.15u l=10u
XM4_1  g     vf  m4_1  vss sg13_lv_nmos w=0.3u  l=10u           $ sink, sets the loop speed
XM4_2  m4_1  vf  m4_2  vss sg13_lv_nmos w=0.3u  l=10u
XM4_3  m4_2  vf  vss   vss sg13_lv_nmos w=0.3u  l=10u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* x rides up with vdd through CS and M6 pulls vp down until M1's gate g is
* up. Once the core runs, x sits at vss and the branch draws no current.
* M5 senses g rather than vsr, because vsr waits for CF to charge and held
* M6 on at slow until the core ran at twice its current (g 210 mV over at
* release, 28.8 us to settle). M5 on g alone let go too early at ff, 105 C,
* where the core creeps up on its own, so CS is large enough to hold x up
* against M5 there while the core is still low.
XCS  vdd x   cap_cmim w=40u l=40u                      $ 2.4 pF kick, holds x up at ff, 105 C
XM5  x   g   vss vss sg13_lv_nmos w=2u    l=10u        $ clears x once g nears VGS1
XM6  vp  x   vss vss sg13_lv_nmos w=0.15u l=10u        $ pull-down, low leakage

* ----------------------------------------------------------------------------
* Trim DAC
* ----------------------------------------------------------------------------
* The DAC units hang on their own diode vq instead of vp. A code change kicks
* their gate line by about 18 mV, which vq recovers in 0.3 us while the core
* loop would take several microseconds.
XPQ  vq  vq  vdd vdd sg13_lv_pmos w=2.7u  l=4.5u ng=9 $ nine fingers, carries I

* bit inverters
XNV4 trim4b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPV4 trim4b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNV3 trim3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPV3 trim3b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNV2 trim2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPV2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNV1 trim1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPV1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNV0 trim0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPV0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNVH halfb  half  vss vss sg13_lv_nmos w=0.3u l=0.13u
XPVH halfb  half  vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* unit sources, one unit is four 0.3u/4.5u fingers (4/9 I)
* The pair runs in moderate inversion, so its gm follows only about the
* 0.55th to 0.65th power of the trim current. A 500 kHz cutoff needs about
* 17 units at fast and 38 units at slow, 1.08 V and 105 C, a current ratio
* of 2.3 for a gm ratio of 1.65. With 12 units of offset, codes 0 to 31 span
* 12.5 to 43.5 units, and those two points land near codes 4 and 26. A
* smaller offset would widen the span, but the LSB at the lowest landing is
* already 6 % of the current and 3.5 % of the cutoff, so rounding costs up
* to 1.8 % there and 1.1 % at typical.
XUB  nb  vq  vdd vdd sg13_lv_pmos w=14.4u l=4.5u ng=48 $ 12 units, offset
XU4  n4  vq  vdd vdd sg13_lv_pmos w=19.2u l=4.5u ng=64 $ 16 units
XU3  n3  vq  vdd vdd sg13_lv_pmos w=9.6u  l=4.5u ng=32 $ 8 units
XU2  n2  vq  vdd vdd sg13_lv_pmos w=4.8u  l=4.5u ng=16 $ 4 units
XU1  n1  vq  vdd vdd sg13_lv_pmos w=2.4u  l=4.5u ng=8  $ 2 units
XU0  n0  vq  vdd vdd sg13_lv_pmos w=1.2u  l=4.5u ng=4  $ 1 unit
XUH  nh  vq  vdd vdd sg13_lv_pmos w=0.6u  l=4.5u ng=2  $ half unit

* series switches, offset switch held on to match
XSB  vbn vss    nb  vdd sg13_lv_pmos w=0.3u l=0.5u
XS4  vbn trim4b n4  vdd sg13_lv_pmos w=0.3u l=0.5u
XS3  vbn trim3b n3  vdd sg13_lv_pmos w=0.3u l=0.5u
XS2  vbn trim2b n2  vdd sg13_lv_pmos w=0.3u l=0.5u
XS1  vbn trim1b n1  vdd sg13_lv_pmos w=0.3u l=0.5u
XS0  vbn trim0b n0  vdd sg13_lv_pmos w=0.3u l=0.5u
XSH  vbn halfb  nh  vdd sg13_lv_pmos w=0.3u l=0.5u

* ----------------------------------------------------------------------------
* vbn line diode
* ----------------------------------------------------------------------------
* The diode's drain sits at vbn, which lies at the tails' drain level: the
* 10/4 um tail stacks run at VGS near 0.28 V at tt, and the pair's source
* less the switch drop puts their drain near 0.32 V (replica bench, vb_t).
XM7  vbn vdd t   vss sg13_lv_nmos w=1u l=0.5u          $ copy of the tail switch
XM8A t   vbn t_s vss sg13_lv_nmos w=10u l=4u           $ copy of the tail stack
XM8B t_s vbn vss vss sg13_lv_nmos w=10u l=4u

* ----------------------------------------------------------------------------
* vbs line
* ----------------------------------------------------------------------------
* The 8u wide follower sink carries about 12 times the current of this 1u
* diode at equal VDS (narrow-width shift), not 8 times, so the diode runs at
* about 0.21 uA for a 2.7 uA sink, which keeps the follower pole above 6 MHz.
XPS_1  vsr   vp  ps_1  vdd sg13_lv_pmos w=10.8u l=9u   ng=18    $ 1.125 I, sink near 2.7 uA
XPS_2  ps_1  vp  vdd   vdd sg13_lv_pmos w=10.8u l=9u   ng=18
XM9  vsr vsr vss vss sg13_lv_nmos w=1u    l=8u         $ diode for the 8u/8u sink
XRF  vsr vbs vss rppd w=0.5u l=200u b=38               $ 4 Mohm, pole near 1.6 kHz
XCF  vbs vss cap_cmim w=129u l=129u                    $ 25 pF, kT/C under 16 uV

* vbs precharge
* RF CF alone would settle in hundreds of microseconds, so M13 shorts RF after
* power-up. y rides up with vdd through CY, and M14 bleeds it off only once
* vbs is up, so M13 opens after CF has charged. With y at vss neither branch
* draws current.
XCY  vdd y   cap_cmim w=45u l=45u                      $ 3 pF, sets the hold time
XM14 y   vbs vss vss sg13_lv_nmos w=0.3u  l=8u         $ bleed
XM13 vsr y   vbs vss sg13_lv_nmos w=1u    l=0.5u       $ bypass across RF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCW1  vp  vss cparasitic c=10f
XCW2  d1  vss cparasitic c=5f
XCW3  g   vss cparasitic c=5f
XCW4  s2  vss cparasitic c=10f
XCW5  vq  vss cparasitic c=20f
XCW6  vbn vss cparasitic c=30f
XCW7  vsr vss cparasitic c=5f
XCW8  vbs vss cparasitic c=30f
XCW9  vf  vss cparasitic c=2f
XCW10 x   vss cparasitic c=2f
XCW11 y   vss cparasitic c=2f

.ends bias
