* slitank_coil: lumped 2 nH centre-tapped coil, Q = 10 at 2.5 GHz
* bench part, placed outside the core; the kit has no inductor model

.subckt slitank_coil tankp tankn ct
* halves wound so differential current adds flux: 2 x 0.625n x (1 + 0.6) = 2.0 nH
l1 tankp np 0.625n
l2 nn tankn 0.625n
k1 l1 l2 0.6
* 1.571 ohm a half: 2 pi x 2.5 GHz x 2 nH / 3.142 ohm = 10
r1 np ct 1.571
r2 ct nn 1.571
.ends slitank_coil
