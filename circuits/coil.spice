* coil: centre-tapped tank inductor, pi model kept outside the drawn bank
.subckt coil tank_p tank_n center vss

* windings
* 0.5 nH a half, 1.0 nH differential
lwind_p tank_p loss_p 0.5n
lwind_n tank_n loss_n 0.5n
* 1.153 ohm a half gives Q = 10 at 3.67 GHz and 27 C. The winding's copper loss rises about 0.35%/K,
* a third more loss at 125 C, so the loss resistors carry its tc1 (ngspice's tnom is 27 C).
rloss_p loss_p center 1.153 tc1=0.0035
rloss_n loss_n center 1.153 tc1=0.0035

* capacitance to substrate
* 40 fF at each end
cshunt_p tank_p vss 40f
cshunt_n tank_n vss 40f
.ends coil
