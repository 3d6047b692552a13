* Ideal divider outputs (written for ErrorBoundCML tests) for the divider's period checks
* (decks/divider_fmax*.control): the four differential outputs q1..q4 as pulse sources, no latch, so
* that each check sees exactly the timing it is given. After the warm-up of {{nwarm}} clock periods
* q1, q3 and q4 have period 4 tper, high 2 tper, and rise start, start + 1.25 and start + 1.5 tper
* (Johnson: q3 at start + 1; 1.25 keeps q2 -> q3 well inside the hand-off check at every lag tested);
* q2 rises lag tper after q1, is high (2 + dhalf) tper, period (4 + dfull) tper.
* Before its first edge every output is low (the state 0000). Times in tper. Linear edges of tper/10,
* run at a step of at most tper/50: two timepoints on each half of an edge put every zero crossing
* that `meas` interpolates on the edge itself, exact.
.param tper=1n start=0.25 lag=0.5 dhalf=0 dfull=0
.param tedge='tper/10'
VQ1P q1_p 0 PULSE(-0.2 0.2 {({{nwarm}}+start)*tper-tedge/2} {tedge} {tedge} {2*tper-tedge} {4*tper})
VQ2P q2_p 0 PULSE(-0.2 0.2 {({{nwarm}}+start+lag)*tper-tedge/2} {tedge} {tedge} {(2+dhalf)*tper-tedge} {(4+dfull)*tper})
VQ3P q3_p 0 PULSE(-0.2 0.2 {({{nwarm}}+start+1.25)*tper-tedge/2} {tedge} {tedge} {2*tper-tedge} {4*tper})
VQ4P q4_p 0 PULSE(-0.2 0.2 {({{nwarm}}+start+1.5)*tper-tedge/2} {tedge} {tedge} {2*tper-tedge} {4*tper})
VQ1N q1_n 0 0
VQ2N q2_n 0 0
VQ3N q3_n 0 0
VQ4N q4_n 0 0
