=========================================
Guntra bias lines: settling and TEST exit
=========================================

The bias (``guntra_bias``) makes VBN, VBNC and VBPC from the IBIAS pin, the trim bank
(``guntra_trim``) turns VBN into ITRIM, and the pump (``guntra_cp``) makes ng, vgh and
vbpcn from ITRIM and VBPC. Each line is a diode, or a diode behind a cascode, that carries
a branch current of 2.5 to 10 uA, and each is decoupled to its own rail. Its recovery from
a disturbance is set by its total capacitance over the small-signal conductance of the
device that sets it. In TEST mode the UP output-gate rail vbpcn is switched from VBPC to
VDD, so vbpcn's 9.8 pF MIM charges to VDD and is handed back to VBPC when TEST falls.

Both records below were made outside CI on commit 1133c52 by ``tools/settling.py``
(``make settling``), except the tt and slow_cold runs of the TEST exit, which were made by
the same ``signoff sim`` command on an equal copy and read by the tool. The tool copies ``signoff/guntra.toml`` to ``build/settling/guntra.toml``
with two benches added, ``bench/bias_cgm.spice`` and ``bench/test_exit.spice``, and runs
each with ``signoff sim`` at tt, slow_cold and fast_hot, one core a run. Every run leaves
its deck and log in ``build/settling/BENCH_CORNER/spec/BENCH/CORNER/``. Neither bench is a
row of the configuration.

1. Bias lines' C/gm
===================

``bench/bias_cgm.spice`` holds the bias, the trim bank at code 7 and the pump in normal
mode, with both sources steered to their dumps, OUT held at 0.8 V, ATR into 36 kOhm and
IBIAS at 10 uA with 20 fF to VDD. It injects an AC current into one line at a time and
reads the line's impedance at 1 Hz (Z0) and the frequency at which it has fallen by 3 dB.
The time constant C/g is 1/(2 pi f) at that frequency, and C is C/g times 1/Z0, so C
holds every capacitance on the line, its MIM, gates and junctions. The column gm is the
operating-point gm of the diode that sets the line, where one device does. VBN is set by
the 32 reference units through the 10 kOhm poly filter, and vbpcn by VBPC through the
rail switch xvpn. The figures are from the schematics (``--schematic``), because the
extraction renumbers the devices that the gm column reads.

The design aims for C/g within about 0.5 us on every line. The figures are given below.

=====  ====  =========  =========  ======  =======  ========
Line   Rail  Corner     Z0 (kOhm)  C (pF)  gm (uS)  C/g (us)
=====  ====  =========  =========  ======  =======  ========
VBN    VSS   tt         17.7       8.01             0.142
VBN    VSS   slow_cold  17.6       8.44             0.148
VBN    VSS   fast_hot   17.4       7.84             0.136
VBNC   VSS   tt         65.1       6.55    14.7     0.426
VBNC   VSS   slow_cold  59.3       7.28    16.2     0.431
VBNC   VSS   fast_hot   66.9       5.79    14.2     0.387
ng     VSS   tt         7.1        7.29    142.8    0.051
ng     VSS   slow_cold  6.0        7.40    166.7    0.045
ng     VSS   fast_hot   8.0        7.39    126.9    0.059
vgh    VSS   tt         205.6      1.87    30.7     0.384
vgh    VSS   slow_cold  211.6      2.10    34.2     0.445
vgh    VSS   fast_hot   193.1      1.66    28.9     0.320
VBPC   VDD   tt         62.3       10.11   15.5     0.630
VBPC   VDD   slow_cold  55.7       11.26   17.4     0.627
VBPC   VDD   fast_hot   66.1       8.94    14.4     0.591
ITRIM  VDD   tt         6.7        11.87   150.0    0.080
ITRIM  VDD   slow_cold  5.6        12.95   181.3    0.072
ITRIM  VDD   fast_hot   7.6        11.23   131.9    0.086
vbpcn  VDD   tt         62.6       10.06            0.630
vbpcn  VDD   slow_cold  56.0       11.21            0.627
vbpcn  VDD   fast_hot   66.5       8.89             0.591
=====  ====  =========  =========  ======  =======  ========

VBPC and vbpcn are one node in normal mode, because the rail switch joins them, and their
10 pF on the 2.5 uA diode xbpd gives 0.59 to 0.63 us, over the 0.5 us aimed. VBNC, now
with about 7 pF of decoupling on its own 2.5 uA diode, and vgh, with 1.8 pF on a branch of
Icp/4 through 140 kOhm, are within the aim with 0.07 to 0.18 us to spare. At the same
branch current vgh's time constant grows in proportion to its capacitance, so at
slow_cold vgh stays within 0.5 us up to about 2.35 pF in all, which leaves room for about
0.25 pF more MIM. VBN, ng and ITRIM carry the full
IBIAS or Icp and settle in 0.15 us or less.

2. Exit from TEST
=================

``bench/test_exit.spice`` has the same blocks and loads as section 1, on the extracted
netlists of the drawn blocks. TEST is high from the operating point for 2 us and falls in
0.2 ns through 1 kOhm. From 100 ns after the fall, UP and DOWN pulse together for 2 ns
every 500 ns, as in ``bench/cp_charge.spice``, for 28 pairs. The deck refuses a figure if
the transient stops early or if the static UP or DOWN current with TEST low is below
2 uA.

Every pair kicks VBPC up by about 9 mV, which decays over most of the period, so VBPC is
compared with its final value at the instant 5 ns before each pair. The final value is
that instant before the last pair, 13.6 us after the fall. A settling time is the time
from the fall to the first pair from which VBPC stays within the band, on the 500 ns grid
of the pairs. The step is the largest excursion of VBPC from its final value after the
fall, and the charge of a pair is the UP minus DOWN charge into OUT over its period. The
figures are given below.

=====================  ======  =========  ========
Figure                 tt      slow_cold  fast_hot
=====================  ======  =========  ========
vbpc_final_v           0.5146  0.2491     0.7773
vbpc_step_mv           +553.8  +567.7     +549.7
vbpc_kick_mv           8.95    8.74       9.28
vbpc_settle_1mv_us     6.6     6.1        6.1
vbpc_settle_100uv_us   7.6     7.1        7.6
charge_first_fc        -6.70   -6.04      -7.37
charge_last_fc         -1.92   -2.46      -1.32
=====================  ======  =========  ========

When TEST falls, vbpcn shares its charge with VBPC and lifts it by about 0.55 V, towards
VDD, which turns the xbpd diode off. At tt VBPC then falls by only 25 mV in the first
1 us and 140 mV in the first 2 us, although the 2.5 uA of the eight bias units alone
would discharge 10 pF at 0.25 V/us, and then drops within about 0.8 us to 0.2 V below its
final value. From there it recovers with roughly the small-signal time constant of
section 1. The other bias lines were not recorded in this run, so which of them holds the
discharge back and causes the undershoot is not shown here. The slow start and the
undershoot, not the 0.6 us time constant, set the settling times.

The pump is not usable while VBPC recovers. The table below gives, for the first pairs
and the last, VBPC before the pair relative to its final value in mV, and the pair's
charge in fC, as VBPC / charge.

====  ===============  ================  ================  ================
Pair  After fall (us)  tt                slow_cold         fast_hot
====  ===============  ================  ================  ================
0     0.1              +544.42 / -6.70   +556.95 / -6.04   +540.84 / -7.37
1     0.6              +535.78 / +2.59   +550.57 / -0.50   +527.35 / +5.83
2     1.1              +514.82 / +3.63   +531.94 / +0.10   +499.61 / +7.02
3     1.6              +478.58 / +3.99   +493.96 / +0.29   +451.73 / +6.99
4     2.1              +339.55 / +6.90   +296.40 / +2.56   +235.47 / +30.31
5     2.6              -154.25 / -44.30  -183.57 / -35.19  -115.65 / -48.36
6     3.1              -152.97 / -4.28   -115.86 / -4.26   -99.58 / -4.50
7     3.6              -72.19 / -1.94    -54.79 / -2.36    -47.67 / -1.55
8     4.1              -33.80 / -1.75    -25.32 / -2.31    -22.10 / -1.05
9     4.6              -15.73 / -1.75    -11.41 / -2.35    -10.05 / -1.05
10    5.1              -7.14 / -1.80     -4.89 / -2.39     -4.43 / -1.15
11    5.6              -3.11 / -1.85     -1.94 / -2.42     -1.88 / -1.23
12    6.1              -1.28 / -1.88     -0.69 / -2.44     -0.76 / -1.27
13    6.6              -0.50 / -1.90     -0.20 / -2.45     -0.29 / -1.30
27    13.6             +0.00 / -1.92     +0.00 / -2.46     +0.00 / -1.32
====  ===============  ================  ================  ================

The pair that meets VBPC's fall (pair 5, 2.6 us after the fall) is off by -35 to
-48 fC, about two pulses' worth of the pump current, and at fast_hot the pair before it
by +30 fC. The charge of a pair comes and stays within 0.1 fC of its final value from
5.1 us (slow_cold) or 5.6 us (tt and fast_hot) after the fall. A loop that is closed
at the fall takes this charge as a disturbance of its own.

3. Notes
========

The lift of VBPC comes from vbpcn's 9.8 pF, charged to VDD in TEST. Holding vbpcn near
VBPC's level in TEST, or raising the VBPC branch current with its decoupling, would be
expected to shorten the recovery. Neither change to the pump or the bias has been made or
simulated.

The C/g figures are from the schematics only. The extraction adds wiring capacitance to
every line, so the extracted time constants are somewhat longer. The exit from TEST is
run at code 7 only.
