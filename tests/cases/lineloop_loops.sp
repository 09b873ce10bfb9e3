line-driver loop stand-in: two ideal two-pole loops with the bench's probes
* =============================================================================
* lineloop_loops.sp : known loops for the lineloop control section
* =============================================================================
* The test fills in the fields marked by a dollar sign: the DC gain and the
* second pole of each loop.

* the nets that the operating-point line reads
.subckt hold_cell out
Rh    out  hold 1k
Rg    hold 0    1k
.ends hold_cell
Xlines nhold hold_cell
Rnlo  nlo  0 1k
Rnsig nsig 0 1k

* nlo loop: 1 MHz and $nlo_pole Hz poles, 1 ohm driver into 1 Mohm
Vpl   nlr  nlf  dc 0 ac 0
Ipl   0    nlr  dc 0 ac 0
Rlb   nlr  0    1meg
El1   la   0    nlr 0 1
Rl1   la   lb   1k
Cl1   lb   0    159.155p
El2   lc   0    lb  0 1
Rl2   lc   ld   1k
Cl2   ld   0    {0.1591549 / (1k * $nlo_pole)}
El3   le   0    ld  0 {-($nlo_gain)}
Rl3   le   nlf  1

* nsig loop, the same with its own gain and pole
Vps   nsr  nsf  dc 0 ac 0
Ips   0    nsr  dc 0 ac 0
Rsb   nsr  0    1meg
Es1   sa   0    nsr 0 1
Rs1   sa   sb   1k
Cs1   sb   0    159.155p
Es2   sc   0    sb  0 1
Rs2   sc   sd   1k
Cs2   sd   0    {0.1591549 / (1k * $nsig_pole)}
Es3   se   0    sd  0 {-($nsig_gain)}
Rs3   se   nsf  1

