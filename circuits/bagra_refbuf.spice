* bagra_refbuf: two-stage Miller OTA, unity feedback onto vrefp

* The sizes are the parameter defaults below, the best candidate of the particle swarm in
* runs/size_refbuf/record.txt (scripts/size_refbuf.py overrides them per candidate), except
* cc, which was raised from the swarm's 1.51 pF to 1.9 pF (runs/refbuf/startup.md).
.subckt bagra_refbuf vref vrefp en nbias vdd vss
+ win=10.94u lin=5.33u wld=32.47u lld=0.76u wout=271.08u lout=0.22u ntail=4 nsink=16.75 cc=1.9p

* finger counts and Miller capacitor side
.param fin={max(1, floor(win/5u + 0.5))}
.param fld={max(1, floor(wld/5u + 0.5))}
.param fout={max(1, floor(wout/5u + 0.5))}
.param ccside={(-0.16 + sqrt(0.0256 + 6*cc*1e15))/3*1e-6}

* enable buffer
xmi1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum length, small load on en
xmi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the PMOS for a mid-rail trip point
xmi2p enx enb vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the tail and sink switches
xmi2n enx enb vss vss sg13_lv_nmos w=1u l=0.13u $ half the PMOS

* input pair
xm1 x vref tail vss sg13_lv_nmos w={win} l={lin} ng={fin} $ swarm; 3 sigma offset 4.5 mV with the load
xm2 d fb tail vss sg13_lv_nmos w={win} l={lin} ng={fin} $ swarm, matched to xm1

* feedback sense line
* A short silicided poly strip puts the sense gate on its own net (fb), so the stability
* bench can inject in series there.
xrfb fb vrefp vss rsil w=2u l=0.5u b=0 $ a few ohms into a gate

* mirror load
xm3 d d vdd vdd sg13_lv_pmos w={wld} l={lld} ng={fld} $ swarm; short for headroom at ss_cold, area for offset
xm4 x d vdd vdd sg13_lv_pmos w={wld} l={lld} ng={fld} $ swarm, matched to xm3

* tail, self-cascode copy of the bias reference
xmta tail nbias tn vss sg13_lv_nmos w={ntail*4u} l=0.5u ng={max(1, floor(ntail/2))} $ ntail x 10 uA, swarm
xmtb tn nbias ts vss sg13_lv_nmos w={ntail*1u} l=0.5u $ lower device of the copy
xmts ts enx vss vss sg13_lv_nmos w=4u l=0.13u $ power-down switch, a few mV at 40 uA

* output stage
* The source switch stacks with the parked gate so that xm5 leaks little at ff_hot.
xmsw so enb vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 $ about 10 mV at 0.4 mA, keeps xm5 saturated at ss_cold
xm5 vrefp x so vdd sg13_lv_pmos w={wout} l={lout} ng={fout} $ swarm; sets gm2 and the output pole

* output sink, self-cascode copy of the bias reference
xmsa vrefp nbias sn vss sg13_lv_nmos w={nsink*4u} l=0.5u ng={max(1, floor(nsink/2))} $ nsink x 10 uA, swarm
xmsb sn nbias ss vss sg13_lv_nmos w={nsink*1u} l=0.5u ng={max(1, floor(nsink/4))} $ lower device of the copy
xmss ss enx vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ power-down switch

* Miller capacitor
xcc x vrefp cap_cmim w={ccside} l={ccside} $ large beside the gate of xm5, whose capacitance does not follow the MIM corner

* decoupling, 10 pF fixed
xcd1 vrefp vss cap_cmim w=40.78u l=40.78u $ four 2.5 pF squares
xcd2 vrefp vss cap_cmim w=40.78u l=40.78u $ as xcd1
xcd3 vrefp vss cap_cmim w=40.78u l=40.78u $ as xcd1
xcd4 vrefp vss cap_cmim w=40.78u l=40.78u $ as xcd1

* power-down
* x parks at vdd, so xm5 starts off at wake-up. The first stage then pulls x down, and vrefp
* slews at the tail current over cc instead of at the full strength of xm5.
xmxpd x enx vdd vdd sg13_lv_pmos w=1u l=0.13u $ holds x only, no current
xmopd vrefp enb vss vss sg13_lv_nmos w=4u l=0.13u $ discharges 10 pF in well under 100 ns

* wire load estimates
xwx x vss cparasitic c=10f
xwd d vss cparasitic c=5f
xwt tail vss cparasitic c=5f
xwnb nbias vss cparasitic c=20f

.ends bagra_refbuf
