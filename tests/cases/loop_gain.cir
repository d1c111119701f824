loop gain known answers: a two-pole loop opened by the bench's Middlebrook probe
* fb_amp drives an inverting transconductor into r1 and c1 (A0 = gm*r1, pole 1/(r1*c1)), a buffer
* drives vcal through r2 onto c2, and vcal is fb_string. c2 grows with the tap (tap_step) and with
* path B closed (path_step), reversed when flip = 1, and ring_g loads vcal. dead_tap has no
* crossover.
.param acmode=0 ac_tap=0 ac_path_b=0 ring_g=0 ring_i=0 ring_v=0
.param gm=1m r1=1meg c1=159p r2=1k c2=159p tap_step=0.3 path_step=0.5 flip=0 dead_tap=-1
.param tap_term={(1-flip)*ac_tap + flip*(3-ac_tap)} path_term={(1-flip)*ac_path_b + flip*(1-ac_path_b)}
rin fb_amp 0 1meg
gamp n1 0 fb_amp 0 {gm*(1 - 0.9995*(ac_tap==dead_tap))}
r1 n1 0 {r1}
c1 n1 0 {c1}
ebuffer n2 0 n1 0 1
r2 n2 vcal {r2}
c2 vcal 0 {c2*(1 + tap_step*tap_term + path_step*path_term)}
gload vcal 0 vcal 0 {ring_g}
vfeedback vcal fb_string 0
vprobe fb_amp fb_string dc 0 ac 0
iprobe 0 fb_amp dc 0 ac 0
