.subckt coil lp ln tap vss

* winding halves
* 1.51 ohm gives q = 10 at 4 ghz for 0.6 nh
lwp lp midp 0.6n
rwp midp tap 1.51
lwn ln midn 0.6n
rwn midn tap 1.51

* substrate shunt
csubp lp subp 40f
rsubp subp vss 30
csubn ln subn 40f
rsubn subn vss 30
csubt tap subt 20f
rsubt subt vss 30

.ends coil
