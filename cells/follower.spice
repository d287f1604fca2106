* ----------------------------------------------------------------------------
* follower.spice : NMOS source follower output stage
* ----------------------------------------------------------------------------
.subckt follower in out vbs vdd vss

* make size puts the follower at 60/0.5 um in eight fingers. 40/0.5 um needs
* 0.8% more current for the same pole and loads x with a third less gate.
XM1 vdd in  out vss sg13_lv_nmos w=40u l=0.5u ng=4  $ weak inversion, gs near I/U_T
XM2 out vbs vss vss sg13_lv_nmos w=8u  l=8u    $ sink, about 2.2 uA from a 0.16 uA diode

* wire loads
XCW1 out vss cparasitic c=10f

.ends follower
