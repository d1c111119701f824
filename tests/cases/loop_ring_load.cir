loop ring load known answers: vcal steps through the four taps and the ring draws a known quadratic current
* vcal sits 20 mV above its level for the first 200 ns of each tap span and at the level for the
* rest, so only the last 100 ns of a span gives the level. The current is a + b*v + c*v^2, whose
* slope at each tap is b + 2*c*v.
.param a=0 b=-100u c=100u
vcal_source vcal 0 pwl(0 0 50n 0 51n 1.52 250n 1.52 251n 1.5 650n 1.5 651n 1.67 850n 1.67 851n 1.65
+ 1050n 1.65 1051n 1.82 1250n 1.82 1251n 1.8 1450n 1.8 1451n 1.97 1650n 1.97 1651n 1.95 2000n 1.95)
vring_meter vcal vcal_ring 0
bring vcal_ring 0 i={a} + {b}*v(vcal_ring) + {c}*v(vcal_ring)*v(vcal_ring)
