* A stand-in for rk_lvlup with a known current ratio on each side, for the latch-ratio bench.
* Each instance draws its own strength s, as mismatch gives each latch its own devices; the
* PMOS is a conductance s*gp from VDDL to the node and the NMOS a current s*gn*V(SQ) from the
* node to VSS. In one instance the two scale together, so at SQ = VDDM_LO with the node at
* VDDL/2 the NMOS carries exactly KSET (set side) or KRESET (reset side) times the PMOS,
* whatever the draw; a figure taken across two instances carries their draws' ratio instead.
.param kset=3 kreset=2.5 gp=20u
.subckt rk_lvlup SQ1 SQ0 DO VDDL VSS
* ngspice draws agauss again at each use of a parameter, so the draw is made once, as a node
vs S VSS {agauss(1, 0.2, 1)}
* set side: NMOS on SQ1 pulls LATCH_N, PMOS holds it
bpset VDDL LATCH_N I=v(S,VSS)*gp*v(VDDL,LATCH_N)
bnset LATCH_N VSS I=v(S,VSS)*kset*gp*(vdd/2)/vddm_lo*v(SQ1,VSS)
* reset side: NMOS on SQ0 pulls LATCH, PMOS holds it
bpreset VDDL LATCH I=v(S,VSS)*gp*v(VDDL,LATCH)
bnreset LATCH VSS I=v(S,VSS)*kreset*gp*(vdd/2)/vddm_lo*v(SQ0,VSS)
rdo DO VSS 1meg
.ends
