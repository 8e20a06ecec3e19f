* tank coil, about 1 nH differential with Q = 10 at 4 GHz
.subckt coil p n ct

* windings
l1 p wind_p 0.333n
r1 wind_p ct 1.21
r2 ct wind_n 1.21
l2 wind_n n 0.333n
k1 l1 l2 0.5
cwind p n 8f

* oxide and substrate
* The substrate return is node 0 because the port list carries no vss.
coxp p sub_p 30f
rsubp sub_p 0 300
csubp sub_p 0 15f
coxn n sub_n 30f
rsubn sub_n 0 300
csubn sub_n 0 15f

.ends coil
