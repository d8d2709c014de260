Design review
=============

This table holds the findings R1 to R10 of "Design review of the first plan",
one case from a second review of the plan (S1, from the issue "Cases from
a second review of the plan", in which nothing was simulated), findings T1,
T2 and T3 of the same document's section "Review of steps 6 to 9 on the chosen
cell", findings U1, U2 and U3 of its section "Review of steps 9 and 10 on the second
pick", and a row of our own for the proof of the project's extraction on a
plain wire (W1). Each row gives
the failing case with its figures, its severity, the fix or the reason for
none, and the test or run that covers it. A row whose cover is not built yet
is marked open, with the step that brings it and its key in signoff/pending.
Steps are those of the order of work in "snip-cell: architecture", section 11,
and sections named in the rows are sections of the same document.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - signoff places an analog cell alone, and a bitcell without ties then
       never passes drc, because the kit's LU.b (main deck) and LU.a (maximal
       deck) flag every N+ and P+ area with no tie in reach. A tapless test
       layout gave two LU.b errors and one LU.a error. A periphery cell listed
       alone fails the same way.
     - Blocks step 1 and every release.
     - ``bitcell6t`` and ``tapstrap`` are row cells with LEF abstracts and a
       site of their own (``snipcell_sram``, 1.33 by 3.39 um at the
       size chosen by the sizing study), and
       ``tapstrap`` is the library's tap (``library.tap``). BL, BLB, the VDD
       and VSS rails (Metal2) and the n-well stripe run along x, and the
       wordline (Metal3) runs along y. signoff lays tapstrap, bitcell6t,
       tapstrap in a row and the ties reach the stripe. The array
       configuration, ``signoff/array.toml``, lists only ``array16x16``
       (section 5).
     - ``signoff run signoff/bitcell.toml``, run by ``make test`` in CI,
       passes drc, lvs, lef and pex for bitcell6t.

       tests/test_rules.py in CI runs the own rule script
       (``snipcell.rules``) on the bare bitcell and expects the LU.b miss:
       all 4 N+ areas reported with no substrate tie, exit 1. On the row of
       tapstrap, bitcell6t and tapstrap the same script meets LU.b (farthest
       N+ point 1.026 um from a tie), and ``make rules`` requires both
       outcomes (``make test`` at commit bb3f575, 2026-12-26).

       Open as a tool limit: LVS of tapstrap, since signoff's analog LVS
       refuses a cell whose schematic holds no device
       (``bitcell:lvs:tapstrap``). The kit's KLayout LVS deck extracts an
       empty netlist from such a cell too, so it stands in on a row of
       tapstrap, bitcell6t and tapstrap (``make rules``), where the
       transistors' bodies must reach VDD and VSS through the tap cell.
   * - R2
     - Taking the largest square in each lobe misreads real butterflies. A
       hold at tt and 1.2 V gives regions of 22 nV, 477 mV, 477 mV and 22 nV.
       A monostable fs read at 0.2 V gives 11.6 mV instead of 0, and an fs
       read at 0.6 V with three stable points gives 0.36 mV instead of
       102 mV. A brute-force search over the same lobes repeats the error.
     - Every SNM, DRV and study figure.
     - Crossings and their stability are found first. The data states are
       the two outermost stable crossings, and each data lobe runs from its
       data state to the next crossing inward. The SNM is the smaller data
       lobe, and 0 with fewer than two stable crossings. The bench prints the
       count of stable points, and the brute-force search finds its own lobes
       (section 6).
     - ``snipcell.measure.snm``, with tests/test_snm.py against the
       brute-force search in tests/brute_snm.py, in both curve orders. The
       stored butterflies in tests/cases/snm give 477 mV (hold, tt, 1.2 V),
       500 mV (hold, ss, 1.2 V), 0 (fs read, 0.2 V) and 102 mV (fs read,
       0.6 V, three stable points), and the two searches agree within 1 mV.

       The ss hold came from the first sign-off run, which read 0 at ss.
       There the node held high sits a few hundred nV above the supply, so
       one data state lies outside the swept square. The routine and the
       brute-force search now carry each curve on flat past the ends of
       its sweep.
   * - R3
     - A latch with no nodeset settles at q = qb = 0.55 V and draws 8.7 uA
       (tt) to 18 uA (ff), 12 to 71 times the 256 nA allowed for the whole
       array. The 68 edge-dummy latches fall outside a checkerboard of the
       256 data cells, and a misspelt nodeset only raises a warning.
     - A false failure, or a latch left unchecked without notice.
     - Nodesets and the state check are generated from the tiler's list of
       the 256 data latches; the edge dummies hold no state (row U1). The
       deck prints the current only when every latch holds, together with
       the count of latches checked (section 6).
     - The tiler's list of latches is built, and tests/test_array.py checks
       its count on a 2 by 2, a 3 by 4 and the 16 by 16 tiling. The
       retention bench includes nodesets and a state check written by
       ``snipcell.measure.retention`` from that list. tests/test_retention.py
       in CI: a deck with one latch's nodeset dropped and another latch's
       storage net misspelt prints no current and names both latches, the
       clean deck checks the tiler's 256 latches, and a list that is
       missing, empty, garbled, holds a latch twice or a count other than the
       tiler's is refused. ``signoff run signoff/array.toml`` prints
       latches = 256 and the current at all five corners (README, section
       Array).

       The march bench includes the same nodesets, so the 240 latches that
       it leaves alone start held (tests/test_march.py checks the include),
       and its post script judges the 32 latches of words 0 and 15 after
       every write, at the five corners in ``signoff run
       signoff/array.toml``.
   * - R4
     - Once sign-off uses the project's extraction, a bitcell fault rebuilt
       by ``make views`` would leave the old netlist in build/pex. signoff
       refuses it as not this cell's extraction, a crash is not a catch, and
       both bitcell faults turn into silent misses.
     - The faults test nothing.
     - ``make views`` builds every view that sign-off reads, including the
       own extraction once ``extracted`` is set (section 3).
     - ``make views`` runs ``snipcell.pex.extract`` after the layouts, and
       ``make test`` runs the second sign-off,
       ``signoff run signoff/bitcell.toml -D variant=-own -D
       extracted=build/pex/bitcell6t.spice``, faults included. In that run on
       2026-12-25 each fault's build rebuilt build/pex/bitcell6t.spice from
       the patched schematic (its build.log shows the extraction, and its
       netlist holds the faulty sizes), and each fault was judged on its row:
       read SNM 141.4 mV at ff and write margin 280.8 mV at sf, neither
       refused. Neither fault is caught, as on Magic's extraction; both stay
       in signoff/pending with their own rows.
   * - R5
     - The kit's 20 um latch-up rules cannot catch the tap-row fault. A
       stripe of 16 rows and 2 dummy rows at a 1.07 um pitch is 19.3 um long,
       so one tie at one end still passes LU.a (clean at 19.9 um, one error at
       20.6 um in a reviewer's run), and a guard ring keeps LU.b passing.
     - A required fault that cannot be caught.
     - Tap rows at both ends of every stripe, as in the kit's own macro,
       which ties every 16 rows (farthest tie about 8.6 um). A spec row limits
       the distance from any MOS to a tie of its own well to 10 um, measured
       by the own rule script. The fault must fail it, and drc as well where
       the geometry reaches LU.a (sections 5 and 7). The array has tap rows
       at both ends and in the middle of every column
       (``TAP_ROWS_AT = (0, 8, 16)``).
     - ``signoff run signoff/array.toml`` in CI (``make test`` at commit
       bb3f575, 2026-12-26): the bench ``taps`` measures 6.100 um on the
       clean array (row ``tap_distance``, at most 10 um), and the fault
       ``tap_row_deleted``, the middle tap row dropped from the tiler call,
       reads 12.11 um and is caught by ``spec:tap_distance``. The farthest
       N+ point of the array without its middle row lies 12.33 um from a
       substrate tie (a scratch run of the script), under the kit's 20 um,
       so the fault has no drc entry. tests/test_array.py tiles two columns
       tied at their ends alone: 12 words leave the farthest transistor
       9.45 um from a tie and 13 words 10.09 um.
   * - R6
     - The kit's bitcell does not fit the benches. The GDS cell is
       RM_IHPSG13_1P_BITKIT_CELL while each CDL subcircuit carries a macro's
       name, the CDL cell holds lvsres cards that neither ngspice nor signoff
       reads, the ports are BLT/BLC TOP/BOT, LWL, RWL, NW and PW, and the
       storage nets are NT and NC.
     - A required comparison prints nothing.
     - A short committed script writes the peer netlist from the kit's CDL
       at run time (GDS cell name, lvsres joined, ports and storage nets
       mapped). A run-time wrapper places the kit cell between the kit's tap
       cells and labels its nets. The benches are unchanged (section 7).
     - Open, step 10. ``signoff sim signoff/peer.toml hold --corner tt`` and
       ``read`` print snm_mv for the kit cell, and the converter has a
       garbled-input test. Key ``study:peer_macro``.
   * - R7
     - The march had no fixed cycle or time step. On a 2,088-transistor
       array a corner took 224 s at 20 ps and about 1,110 s at 5 ps. At 5 ps
       CI on 2 cores would need about 76 minutes, against 60 allowed.
     - Breaks the CI time limit.
     - A fixed cycle and step, and only the bitlines and strobed nets saved
       (section 6). Row U3 set the cycle to 5 ns and the transient to
       ``tran 20p 100n``.
     - ``signoff run signoff/array.toml`` runs the march at the five
       corners, and CI prints its time: 784 s for the array's sign-off and
       1688 s for CI on a clean clone of commit 31e0be5 held to two cores,
       and 300 s and 930 s on seven (README, section Array). Each corner
       took 255 to 265 s and 188 MiB (``make march-study``, 2026-12-26).
       The same study read the smallest split (ss, word 0, cycle 18, bit 0)
       again at a 5 ps step: 255.14 mV against 257.94 mV at 20 ps, 2.80 mV
       apart, within the 5 mV allowed.
   * - R8
     - A DRV bench stepping the supply by 10 mV costs 4.9 to 16 s a run. Its
       200 runs (40 samples at 5 corners) take 16 to 54 core-minutes, half of
       CI on 2 cores.
     - CI time.
     - Bisection on the supply to 1 mV inside one run, from a bracket whose
       two ends are checked first, in about 12 evaluations instead of 106
       (section 6).
     - tests/test_drv.py, on the schematic netlist: on three mismatch
       samples (tt seed 1, sf seed 2, fs seed 3) of the size chosen by the
       sizing study, the bench's bisection gave 119.07, 129.18 and
       190.38 mV, and a stepped search on the hold bench's circuit (20 mV
       steps from 1.2 V, then 1 mV steps) 119, 129 and 191 mV, within 2 mV.
       The hold bench run at the first sample's DRV gave 20.22 mV, where the
       bisection's last step reads 20.22 mV (the test's cross-check, run
       once more on its own on 2026-12-25 to print them). On the study's
       first pick (pull-down 0.8/0.13 um) the same samples gave 117.94,
       147.71 and 180.84 mV against 118, 148 and 181 mV, and on the earlier
       size 131.98, 129.18 and 239.23 mV against 132, 130 and 240 mV. The
       bisection's points lie on a fixed grid, so two cells can land on the
       same value, as sf seed 2 did.
       Run time on the earlier size, from ``signoff run
       signoff/bitcell.toml`` on 2026-12-25 on 8 cores: 13 evaluations a
       run, 2.2 s of ngspice a run on average (1.5 to 2.8 s), the 200 runs
       of retention_voltage 64 s of wall time, the specification step 78 s.
       On the study's first pick the specification step took 42 s, and on
       the chosen size 51 s. ``make test``
       prints the sign-off's time.
   * - R9
     - Step 2 as first planned (four benches, the SNM routine, a sizing study
       of at least 27 candidates with DRV, two faults) is days of work, not
       three hours.
     - The schedule.
     - The work is cut into issues of about three hours. The sizing study
       screens at five corners with DRV at tt only, and runs the full DRV on
       the finalists (sections 7 and 11).
     - The sizing study (``make sizing``, doc/sizing.md), first called on
       2026-12-25 with 8 workers on 8 cores: 216 candidates, 8820 screen runs
       in 1712 s with the DRV at tt over 10 samples, then 1150 runs of the
       DRV over 40 samples at five corners and the read SNM over 40 samples
       for the five finalists in 147 s. The run with the second grid and
       the tie band (328 candidates, 13 finalists, 16370 runs) took about
       60 minutes of wall time in three calls on 2026-12-25 (doc/sizing.md,
       section The run). ``signoff run signoff/bitcell.toml`` on the pick is
       printed with its time by ``make test`` in CI.
   * - R10
     - The study runner kept every ngspice plot, so memory grew by 87 MB a
       sample (8.7 GB for 100). The default study took about 17 minutes on
       8 cores, against 15 allowed.
     - Memory and time.
     - Batch decks run ``destroy all`` after each write and save only the
       forced and probed nets. The spread runs sweep only the supplies that
       the v0 fit reads (section 9).
     - ``snipcell.study.sweep`` runs ten samples a process. Each sample is
       sourced from a file of its own and removed with ``remcirc`` after
       its walk, ``destroy all`` follows every supply, and only the forced
       and probed nets are saved. GNU time measures each process's peak
       memory. In tests/test_sweep.py, in CI, a batch of ten samples at 12
       supplies peaks within 20% of a one-sample batch, and the same batch
       with ``destroy all`` and ``remcirc`` patched out of a copy
       (tests/cases/study) must peak more than 20% higher. In a probe on
       2026-12-25 the clean batch peaked at 17.7 MiB against 17.1 MiB for
       one sample, and a batch with neither those two commands nor the
       saved-net list at 82.9 MiB against 19.4 MiB, 6.4 MiB a sample. A
       batch without only the saved-net list peaked 5% higher, which the
       test does not catch; the list matters only once plots are kept.

       The study's time: ``make study`` on 2026-12-25 (runs tt-n100-seed1
       and fs-n100-seed1, doc/study.md) swept 100 samples at 52 supplies at
       tt and fs in 593 s (9.9 min) on 8 workers on 8 cores, within the 15
       minutes allowed, and its ngspice processes peaked at 18 MiB each. A
       first call the same day, with other work on the machine, took
       10.3 min. The threshold spread, which the fix also covers, sweeps
       only its fit windows (row T3).
   * - S1
     - A supply sweep with mismatch goes from an fs read at 0.6 V with three
       stable points (data A, middle M, data B) to the monostable read at
       0.2 V. On the way, B can vanish together with its unstable neighbour
       before A does, which leaves A, an unstable crossing and M. With two
       stable crossings left, the routine takes M for a data state and prints
       a positive SNM where 0 is right. The worst-case curve jumps up and the
       fitted minimum supply can come out too low. No stored case has this
       shape.
     - Every SNM-based figure at low supply (study, DRV).
     - To be built with the SNM routine. Both data states of each sample are
       followed down from 1.2 V, and the SNM is 0 once either has vanished.
       The brute-force search applies the same rule.
     - tests/test_snm.py, on tests/cases/snm/read_fs_lost_state in both
       curve orders: an fs read with a 6 mV gate offset on one pull-down,
       followed from 1.2 V in 10 mV steps, loses its q-low state and that
       state's unstable neighbour between 0.24 and 0.23 V. The followed SNM
       at 0.23 V is 0, where the lone butterfly reads 3.4 mV. The
       brute-force search follows the states on its own and also gives 0.

       Open for the DRV. The DRV bench bisects, so it takes lone
       butterflies and follows no state. Its post script fails a run in
       which an evaluated butterfly has more than two stable crossings
       (tests/test_drv.py, a made-up butterfly with three), and no run of
       the 200 in ``signoff run`` on 2026-12-25 failed so. An S1 shape met
       only between two evaluations is not seen: below it the lone
       butterfly's two stable crossings are the kept data state and M, and
       the bisection reads their lobe. On three samples the stepped search
       of tests/test_drv.py, which follows the states, agrees with the
       bisection within 2 mV; it was not run on the 200 samples of the
       sign-off.

   * - T1
     - The lone bitcell has no ties, and its neighbour draws its edge
       implants and n-well. Extracted alone, its four nmos bodies sit on one
       floating net and its two pmos bodies on another, VSS comes in two
       pieces, and the pull-up diffusion areas read 0.066 against 0.111 um2
       in the tap, cell, tap row. Magic counts the substrate as VSS, so an
       own extraction of the lone cell cannot match the schematic, and its
       capacitance depends on how the floating net is counted.
     - Blocks sign-off on the own extraction, and with it every row and
       fault that runs on it.
     - ``snipcell.pex.extract`` extracts the row build/gds/taprow.gds,
       tapstrap, bitcell6t and a mirrored tapstrap as signoff's drc lays
       them, which ``make views`` writes for the kit's LVS deck. It keeps
       the devices whose gates lie inside the bitcell's boundary and the
       capacitance of the wiring inside it, and takes the resistance on all
       that the bitcell draws, with its contacts that straddle the sides. The
       ties of the tap cells put the bodies on VSS and VDD and join the two
       VSS rails.
     - tests/test_pex.py in CI: six devices, nmos bodies on VSS and pmos
       bodies on VDD; one VSS net whose every node is joined to the port;
       diffusion areas equal to those of Magic's extraction in signoff
       (0.111 um2 on both sides of a pull-up); the lone cell refused because
       its label VSS is on two nets; the total capacitance and the VSS
       capacitance within 0.5 to 2 times Magic's (0.71 and 0.50 on
       2026-12-26 at commit 008c003, the table in the README; 0.73 and
       0.55 before the tap cell gained its Metal3 straps).

   * - T2
     - The cells carry VDD and VSS only as Metal2 rails along x, and nothing
       runs along y, so the rails of two columns meet only through the
       substrate or the n-well. signoff on a tap, cell, tap row with one VSS
       label passed drc and failed lvs (the net reaches the rest of itself
       only through the well or substrate); with a label on every rail lvs
       passed (the review's runs), which would join the array's 36 VSS and
       18 VDD rails by name only.
     - Array lvs, or an array joined by labels alone.
     - The tap cell carries a VSS and a VDD strap along y on Metal3, with
       Via2 onto the rails of its net, so the three tap rows of the array
       join every column's rails. Each tap row's VSS strap runs on to the
       guard ring at both ends and drops onto its Metal1. The array's top
       cell has one VDD and one VSS label, on the middle tap row's straps
       (section Array of the README).
     - ``signoff run signoff/array.toml`` in CI (``make test``): lvs passes
       on the core with 1944 devices and 50 ports (clean clone of commit
       008c003, 2026-12-26). tests/test_array.py: exactly one VDD and one
       VSS label in the top cell; the straps' width, spacing, Via2
       enclosures and vias on the rails of their own net only; each tap row
       of a tiling has two straps as tall as the array. The bitcell's two
       sign-off runs in the same CI run, on the changed tap cell, ended OPEN
       on the same rows as before with the same figures.

   * - T3
     - The worst-case curves do not reach zero inside 0.18 to 1.2 V at the
       kit's mismatch (hold 12.2 mV at 0.122 V, write 24.3 mV at 0.18 V on
       the reviewer's runs). With gate-series spread the read v0 moves from
       about 0.156 V (3 sigma 20 mV) to 0.548 V (150 mV), and at 150 mV 5 of
       100 samples hold no q = VDD state at 0.18 V, where the write post
       script stopped with an error. One window for every spread needs 0.16
       to 0.62 V, about 22 minutes on 8 cores.
     - The minimum supply and v0 against spread undefined or pure
       extrapolation; the study's time.
     - ``snipcell.study.spread`` finds the zero of each level's worst sample
       first, by bisection on the 20 mV grid carried down to 0.02 V, with
       every sample taken alone in coarse probes. It then walks the five
       grid supplies above that zero in full steps, and the fitter's
       low-end rule reads them. A worst sample above 0 at 0.02 V has no
       zero in range: its window is the grid's foot, and the fitter's rule
       for a curve above 0 everywhere applies. A worst sample at 0 at 1.2 V
       gets no window and no v0. A sample that loses its data state, or is
       not written, reads 0 and is counted. The 0.18 to 1.2 V tables stay
       for the base sweep and for the full sweeps at 20, 50 and 150 mV.
     - tests/test_spread.py in CI: the bisection ends at the highest grid
       supply at 0 for six made-up zeros from 0.02 to 1.18 V, within eight
       probes; a worst sample above 0 at the foot gets the foot as its
       window; one at 0 at the top gets none. Two samples of chi = 150 mV at
       0.18 V, one that no longer holds q = VDD and one that is not written,
       both read 0 and fail no run. A level with two points above 0 gives no
       v0. The run on the chosen size: ``make spread`` on 2026-12-25, run
       spread-tt-n100 (commit bfd301d, doc/study.md), 14 levels and the kit
       law of 100 samples (the level matched to it is chi40, a grid level).
       The search took 2.2 min and the windows 6.0 min on 8 workers on 8
       cores, 8.2 min against an aim of 10; with the full sweeps (12.2 min)
       and the kit comparison (3.7 min) the run took 24.2 min. The read v0
       is 157 mV at 20 mV and 475 mV at 150 mV. At 150 mV and 0.18 V, 7 of
       100 samples hold no q = VDD state in the write bench, 8 are not
       written and one flips only with the wordline at VDD. Its report
       bisects the worst sample of two levels to within 1 mV: the read at
       150 mV stays above 0 down to 0.5 mV above the fitted v0, and the
       hold at 20 mV down to 0.5 mV below it. On the study's first pick
       (commit 35abba4) the search and windows took 10.4 min and the whole
       run 28.6 min.

   * - U1
     - signoff names an extracted net after the schematic only where the
       match tells it apart. The two dummies at the ends of a column sit on
       the same nets, so on a 4 by 4 probe all 12 dummy latches came back
       unnamed and the 4 data latches named. A nodeset on a missing node is
       only a warning, and the state check then voids the run. A latch left
       unset sits at q = qb = 0.50 V; at ff the 68 dummies would draw about
       1.2 mA against 256 nA.
     - The retention row never met.
     - Edge dummies hold no state. ``bitcell6t.dummy`` draws the bitcell's
       devices with q strapped to VSS and qb to VDD in Metal1 and the
       access gates on VSS, so a dummy leaks as a cell holding 0. A dummy
       column's access device whose pad is shared with the next data cell
       stays on that word's wordline, with drain and source both at VDD.
       The tiler's list holds the 256 data latches only.
     - tests/test_array.py in CI: a dummy's q reaches the VSS contact and qb
       the VDD contact in one piece of Metal1 each, and it has no storage
       labels; on tilings of 2 rows by 2 and by 3 columns every dummy
       column's gate on WL is the one whose pad lies on the edge shared
       with the data. After
       ``signoff extract signoff/array.toml array16x16`` (``make test``),
       every latch of the tiler's list is found in the extracted netlist,
       512 storage nets named apart. On the extracted array the retention
       bench prints latches = 256 at every corner, and at ff its 161.76 nA
       is 0.967 of the sum of one extracted cell's leakage times 324 and the
       periphery's, each simulated alone (``python -m
       snipcell.study.retention``, 2026-12-26).
   * - U2
     - signoff refuses a command bench that never reads
       ``$SIGNOFF_NETLIST``, whatever ``no_corners`` says, and the rule
       script reads only the GDS. ``tap_distance`` is then never judged, and
       the tap-row fault becomes a crash, which is no catch.
     - The tap-distance row and its fault test nothing.
     - The bench ``taps`` passes the extracted netlist with the GDS. The
       script counts the netlist's MOS devices (through its subcircuits, with
       ``m`` and ``ng``) and fails unless it measured a tie distance for
       exactly that many transistors of the layout.
     - ``signoff run signoff/array.toml`` in CI prints
       ``spec.tap_distance=6.1`` and judges ``tap_row_deleted`` on
       ``spec:tap_distance`` (``make test`` at commit bb3f575). In
       tests/test_rules.py the bench on the built array counts 2088
       transistors (1944 until the periphery rows), and a copy of the extracted netlist with one device more
       fails with exit 2 and prints no figure.

   * - U3
     - The march's 224 s a corner was measured without parasitics. With RC
       splitting, 30 ns took 95 to 104 s a run with five corners at once on
       8 cores, so 200 ns would bring the array sign-off to 15 to 18 minutes
       against its 15.
     - The array sign-off's time.
     - A 5 ns cycle and ``tran 20p 100n``, parasitics ``c`` unless resistance
       is shown to matter. The write driver must flip the far cell, and the
       precharge restore a bitline to 90% of VDD, each within a quarter
       cycle.
     - ``make periphery`` (2026-12-26): on the core's extraction the
       schematic driver flips word 0's cell in 225 to 324 ps and the
       precharge restores the bitline in 159 to 258 ps over the five
       corners, against 1.25 ns. The review's 30 ps for the flip was not
       reproduced.

       The march bench has the 5 ns cycle and ``tran 20p 100n`` with
       parasitics ``c``. It passes at the five corners with no fail and
       257.94 mV of smallest split (ss) in ``signoff sim signoff/array.toml
       march`` (2026-12-26), and the 5 ps repeat of that read is 2.80 mV
       away (row R7). signoff's extraction with resistance puts every
       piece of a bitline within 62 ohm of its label and of a wordline
       within 86 ohm, against an ss read path of some 25 kohm and a 50 ps
       wordline edge (README, section March). The march on that netlist did
       not finish (6 ns of 100 ns in 157 minutes), so resistance has no
       measured effect on the split yet.

   * - W1
     - An extraction that is not proved on a plain wire can be wrong by a
       factor of 2 in resistance or capacitance, or read a layer's values
       for another, and still give a netlist that sign-off accepts: signoff
       asks only that it match the schematic and hold at least half of
       Magic's capacitance.
     - Every figure signed off on the own extraction.
     - A Metal1 wire and a Metal2 wire with a Via1 at each end, 0.2 by
       100 um, alone and beside a parallel neighbour 0.3 um away, drawn by
       the test and extracted by ``snipcell.pex.extract``. The hand figures
       are written out in the test from the ITF values: sheet resistance
       times squares plus the vias, and Sakurai and Tamaru's line over a
       plane and coupled lines.
     - tests/test_pex.py in CI. Metal1: 54.89 Ohm against 54.89 Ohm, 8.93
       against 9.01 fF (and 8.63 fF from the kit's Magic coefficients).
       Metal2 with vias: 61.82 against 61.82 Ohm; alone 7.81 against
       7.85 fF. Coupling at 0.3 um: 5.37 against 5.48 fF on Metal1, 7.02
       against 7.15 fF on Metal2. Values just past 1% and 10% fail the
       comparison, the Metal1 wire drawn on Metal2 misses both Metal1 hand
       figures, and a via stack whose Metal2 is drawn on Metal3 is refused.
       Listed miss: the coupling on Metal1 at 0.3 um is 0.45 of the sidewall
       capacitance in the kit's Magic rules (an xfail case).

Minor points
------------

The minor points of the review stand as follows.

- Every ngspice and xschem run of the project sets ``PDK=ihp-sg13g2``,
  because this machine sets ``PDK=sky130A``. Done.
- ngspice reads a ``.spiceinit`` written by the project, with the kit's OSDI
  files by absolute path. Done in ``snipcell.spice`` for the project's own
  runs. signoff writes its own set-up for the runs it makes.
- xschem needs an existing HOME folder. Done. ``make setup`` and the netlist
  rule make ``$HOME/.xschem``, and xschem runs with ``set undo_type memory``.
- Under ``.option seed`` a ``reset`` keeps the mismatch sample, while under
  ``set rndseed`` a new one is drawn. The study runner
  (``snipcell.study.runner``) draws under ``.option seed`` and says so. The
  supply sweep (``snipcell.study.sweep``) sources each sample of a batch from
  a file that sets ``.option seed``, because a ``setseed`` before ``source``
  draws the same first sample but a new one at the first ``reset``, which
  was seen in a two-transistor probe. tests/test_sweep.py checks that a
  sample gives the same figures in a batch as alone.
- Both sweeps of a butterfly force the same instance. Done in the hold and
  read benches (``xdut``), and checked by tests/test_benches.py.
- Every supply and well of a bench follows ``{vdd}``. Done in the hold and
  read benches and checked by tests/test_benches.py. Open for the later
  benches.
- The march count, the smallest split and the retention current each get a
  second simulation or a hand calculation. Open, with the benches in step 9.
- The peer configuration stays out of CI's signoff runs. Open, with the peer
  in step 10.

The plan's convention of no ``m=`` on a subcircuit of the project's own
(section 10) is also held.
