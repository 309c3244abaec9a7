* Comparator bench case: q rises through 200 ns and its bump for a low decision falls through 50 ns, after half of phase 2's 10 ns edge, so 5 + 200 ln 10 = 465.5 ns up and 5 + 50 ln 10 = 120.1 ns down
* The decision is sampled from x while phase 2 is low and held while it is high.
.subckt comparator d q vr phi2_bar vdd vss
.param threshold=0 hysteresis=0 latch=0 rise=200n fall=50n bump=1 kick_up=0 kick_down=0

* Copy of vr for the leaks below, which would otherwise move vr by microvolts
Breference reference 0 V = v(vr)

* Phase 2 from its complement, its weight, and the sampling and memory gates
* Each gate opens only above 90 % of its phase, so that the two never overlap on the edges.
Bclock clock 0 V = v(vdd, phi2_bar)
Bphase2 phase2 0 V = min(max(v(clock) / v(vdd, vss), 0), 1)
Btrack track 0 V = min(max(10 * v(phi2_bar, vss) / v(vdd, vss) - 9, 0), 1)
Bstore store 0 V = min(max(10 * v(clock) / v(vdd, vss) - 9, 0), 1)

* Prior decision, from -1 below to 1 above, and 0 at DC
Bside side 0 V = (v(memory) - v(vr)) / (v(memory) > v(vr) ? v(vdd) - v(vr) : v(vr) - v(vss))

* Amplified, inverted input
Bx x 0 V = min(max(v(vr) - 50 * (v(d) - v(vr) - ({threshold}) + ({hysteresis}) / 2 * v(side)), v(vss)), v(vdd))

* Decision, with the latch's own offset, which x does not show. Its leak to latch_x sets it at the
* operating point from the bench's initial condition.
Bsample vss sample I = 1m * v(track) * ((v(x) < v(vr) - 50 * ({latch}) ? v(vdd) : v(vss)) - v(sample))
Csample sample vss 1p
Rsample sample latch_x 1T

* Latch nodes, on vss while phase 2 is low
Blatch_x drive_x 0 V = v(phase2) * (v(sample) > v(vdd, vss) / 2 ? v(vdd) : v(vss))
Rlatch_x drive_x latch_x 1k
Blatch_r drive_r 0 V = v(phase2) * (v(sample) > v(vdd, vss) / 2 ? v(vss) : v(vdd))
Rlatch_r drive_r latch_r 1k

* Memory of the decision, set in phase 2 and held in phase 1
Bmemory vss memory I = 1m * v(store) * ((v(sample) > v(vdd, vss) / 2 ? v(vdd) : v(vss)) - v(memory))
Cmemory memory vss 1p
Rmemory memory reference 1T

* q follows phase 2 through rise for a high decision, and is a bump of phase 2 less its copy
* through fall for a low one
Rrise clock rising {rise * 1e12}
Crise rising 0 1p
Rfall clock falling {fall * 1e12}
Cfall falling 0 1p
Bq q vss V = v(sample) > v(vdd, vss) / 2 ? min(v(rising), v(clock)) : {bump} * max(v(clock) - v(falling), 0)

* Kickback onto d in phase 2
Bkick kick 0 V = v(phase2) * (v(sample) > v(vdd, vss) / 2 ? ({kick_up}) : -({kick_down}))
Ckick kick d 1f
.ends
