Design review
=============

This table holds the findings of "Design review of the first plan" (R1 to R10) and of its sections "Review of steps 6 to 9 on the chosen cell" (T1 to T3), "Review of steps 9 and 10 on the second pick" (U1 to U5) and "Review of the next release's plan" (V1 to V4), with the case S1 from the issue "Cases from a second review of the plan", in which nothing was simulated, and our own proof of the extraction on plain wires (W1). Each row gives the failing case with its key figure, its severity, the fix or the reason for none, and the test or run that covers it, and a row whose cover is not built yet is marked open with its key in signoff/pending. The design behind each fix is described in the note and section that the row names, and steps are those of the order of work in "snip-cell: architecture", section 11.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - signoff places an analog cell alone, and a bitcell without ties then never passes drc, because the kit's LU.b (main deck) and LU.a (maximal deck) flag every N+ and P+ area with no tie in reach. A tapless test layout gave two LU.b errors and one LU.a error, and a periphery cell listed alone fails the same way.
     - Blocks step 1 and every release.
     - ``bitcell6t`` and ``tapstrap`` are row cells on the site ``snipcell_sram`` (1.33 by 3.39 um), with the rails and the n-well stripe along x, so signoff lays tapstrap, bitcell6t, tapstrap in a row and the ties reach the stripe. ``tapstrap`` is the library's tap (``library.tap``), and ``signoff/array.toml`` lists only ``array16x16`` (doc/bitcell.md, section Drawing).
     - ``signoff run signoff/bitcell.toml`` in CI passes drc, lvs, lef and pex for bitcell6t. tests/test_rules.py and ``make rules`` (``make test`` at commit bb3f575, 2026-12-26) require the LU.b miss on the bare bitcell (all 4 N+ areas untied, exit 1) and LU.b met on the row (farthest N+ point 1.026 um from a tie). LVS of tapstrap stays open as ``bitcell:lvs:tapstrap``, because signoff's analog LVS refuses a cell whose schematic holds no device, and the kit's KLayout LVS deck on the row stands in (doc/rules.md, section Results).
   * - R2
     - The largest square in each lobe misreads real butterflies, whose regions in a hold at tt and 1.2 V are 22 nV, 477 mV, 477 mV and 22 nV. A monostable fs read at 0.2 V gives 11.6 mV instead of 0, and an fs read at 0.6 V with three stable points 0.36 mV instead of 102 mV.
     - Every SNM, DRV and study figure.
     - Crossings and their stability are found first, the data states are the two outermost stable crossings, and the SNM is the smaller data lobe, or 0 with fewer than two stable crossings. Each curve is carried on flat past the ends of its sweep, which the ss hold of the first sign-off needed (doc/benches.md, section SNM routine).
     - tests/test_snm.py in CI, against the brute-force search of tests/brute_snm.py within 1 mV and in both curve orders. The stored butterflies in tests/cases/snm give 477 mV (hold, tt, 1.2 V), 500 mV (hold, ss, 1.2 V), 0 (fs read, 0.2 V) and 102 mV (fs read, 0.6 V, three stable points).
   * - R3
     - A latch with no nodeset settles at q = qb = 0.55 V and draws 8.7 uA (tt) to 18 uA (ff), 12 to 71 times the 256 nA allowed for the whole array. The 68 edge-dummy latches fall outside a checkerboard of the 256 data cells, and a misspelt nodeset only raises a warning.
     - A false failure, or a latch left unchecked without notice.
     - Nodesets and the state check are written from the tiler's list of the 256 data latches, and the edge dummies hold no state (U1). The deck prints the current only when every latch holds, with the count of latches checked (doc/array.md, section Retention).
     - In tests/test_retention.py, in CI, a deck with one nodeset dropped and one storage net misspelt prints no current and names both latches, and a list that is missing, empty, garbled, doubled or of another count is refused. tests/test_array.py checks the list's count on the 2 by 2, 3 by 4 and 16 by 16 tilings, and ``signoff run signoff/array.toml`` in CI prints latches = 256 at all five corners. The march bench includes the same nodesets (tests/test_march.py) and judges the 32 latches of words 0 and 15 after every write.
   * - R4
     - Once sign-off uses the own extraction, a bitcell fault rebuilt by ``make views`` would leave the old netlist in build/pex. signoff refuses it as not this cell's extraction, a crash is no catch, and both bitcell faults turn into silent misses.
     - The faults test nothing.
     - ``make views`` runs ``snipcell.pex.extract`` after the layouts, so it builds every view that sign-off reads once ``extracted`` is set (doc/extraction.md, section Sign-off on the own extraction).
     - The second sign-off in ``make test``, ``signoff run signoff/bitcell.toml -D variant=-own -D extracted=build/pex/bitcell6t.spice``, rebuilt build/pex/bitcell6t.spice in each fault's build on 2026-12-25 (its build.log shows the extraction, and its netlist the faulty sizes). Each fault was judged on its row, read SNM 141.4 mV at ff and write margin 280.8 mV at sf, and neither was refused. Neither is caught, as on Magic's extraction, so both stay open as ``bitcell:faults:pull_down_cut_to_access_width`` and ``bitcell:faults:access_length_tripled``.
   * - R5
     - The kit's 20 um latch-up rules cannot catch the tap-row fault. A stripe of 16 rows and 2 dummy rows at a 1.07 um pitch is 19.3 um long, so one tie at one end still passes LU.a (clean at 19.9 um, one error at 20.6 um in the review's run), and a guard ring keeps LU.b passing.
     - A required fault that cannot be caught.
     - Tap rows at both ends and in the middle of every column (``TAP_ROWS_AT = (0, 8, 16)``), as the kit's own macro ties every 16 rows (farthest tie about 8.6 um). The spec row ``tap_distance`` limits the distance from any MOS to a tie of its own well to 10 um, as the own rule script measures it (doc/array.md, section Core and dummies, and doc/rules.md, section Measurements).
     - ``signoff run signoff/array.toml`` in CI (``make test`` at commit bb3f575, 2026-12-26) judges the 10 um on ``spec:tap_distance``, where the bench ``taps`` reads 6.100 um on the clean array and the fault ``tap_row_deleted``, the middle tap row dropped, reads 12.11 um and is caught. tests/test_array.py and tests/test_rules.py measure the distance against a hand calculation, 6.100 um on the array and 9.45 and 10.09 um for two columns tied at their ends with 12 and 13 words. The fault has no drc entry, because its farthest N+ point lies 12.33 um from a substrate tie, under the kit's 20 um (doc/array.md, section Sign-off).
   * - R6
     - The kit's bitcell does not fit the benches. Its GDS cell is RM_IHPSG13_1P_BITKIT_CELL while each CDL subcircuit carries a macro's name, the CDL cell holds lvsres cards that neither ngspice nor signoff reads, and its ports are BLT/BLC TOP/BOT, LWL, RWL, NW and PW, with storage nets NT and NC.
     - A required comparison prints nothing.
     - ``snipcell.study.peer`` writes the peer netlist from the kit's CDL at run time (GDS cell name, lvsres joined, ports and storage nets mapped). Its wrapper places the kit cell beside the kit's tap cell as the kit's 16x2 block does and labels the ports and q and qb (doc/peer.md).
     - ``make peer`` (commit d23f06d, 2026-12-26) prints both cells' figures and writes doc/peer.md, where ``signoff sim signoff/peer.toml`` gives the kit cell hold SNM 485.9 mV and read SNM 213.2 mV at tt. tests/test_peer.py checks the mapping against the kit's CDL, fails a CDL without the cell, a garbled line, a missing GDS and the kit nokit, and finds the labels on Magic's nets.
   * - R7
     - The march had no fixed cycle or time step. On a 2,088-transistor array a corner took 224 s at 20 ps and about 1,110 s at 5 ps, so at 5 ps CI on 2 cores would need about 76 minutes against 60 allowed.
     - Breaks the CI time limit.
     - A fixed 5 ns cycle and ``tran 20p 100n`` (U3), with only the bitlines and the strobed nets saved (doc/array.md, section March).
     - ``signoff run signoff/array.toml`` in CI runs the march at the five corners with KLU and prints its time, 678 s for the array's sign-off and 1504 s for CI on a clean clone of commit c50d655 held to two cores, and 252 s and 674 s for 6319d93 on eight (README, section Sign-off). ``make march-study`` (2026-12-26) took 255 to 265 s and 188 MiB a corner, and read the smallest split (ss, word 0, cycle 18, bit 0) again at a 5 ps step, 255.14 mV against 257.94 mV at 20 ps, 2.80 mV apart against the 5 mV allowed.
   * - R8
     - A DRV bench stepping the supply by 10 mV costs 4.9 to 16 s a run, and its 200 runs (40 samples at 5 corners) take 16 to 54 core-minutes, half of CI on 2 cores.
     - CI time.
     - Bisection on the supply to 1 mV inside one run, from a bracket whose two ends are checked first, in about 12 evaluations instead of 106 (doc/benches.md, section Data retention voltage).
     - In tests/test_drv.py, in CI, three samples of the chosen size (tt seed 1, sf seed 2, fs seed 3) give 119.07, 129.18 and 190.38 mV by bisection against 119, 129 and 191 mV by a stepped search, within 2 mV, and the figures on the first pick and the earlier size are in doc/benches.md, section Data retention voltage. On the earlier size ``signoff run signoff/bitcell.toml`` (2026-12-25, 8 cores) took 13 evaluations and 2.2 s of ngspice a run (1.5 to 2.8 s), and ``make test`` prints the sign-off's time.
   * - R9
     - Step 2 as first planned (four benches, the SNM routine, a sizing study of at least 27 candidates with DRV, two faults) is days of work, not three hours.
     - The schedule.
     - The work is cut into issues of about three hours. The sizing study screens at five corners with DRV at tt only and runs the full DRV on the finalists (doc/sizing.md).
     - ``make sizing``, first called on 2026-12-25 on 8 cores, screened 216 candidates in 8820 runs in 1712 s with the DRV at tt over 10 samples, then made the five finalists' 1150 runs of DRV and read SNM over 40 samples in 147 s. The run with the second grid and the tie band (328 candidates, 13 finalists, 16370 runs) took about 60 minutes in three calls (doc/sizing.md, section The run), and ``make test`` prints the bitcell sign-off's time in CI.
   * - R10
     - The study runner kept every ngspice plot, so memory grew by 87 MB a sample (8.7 GB for 100), and the default study took about 17 minutes on 8 cores against 15 allowed.
     - Memory and time.
     - Batch decks run ``destroy all`` after each supply and ``remcirc`` after each sample and save only the forced and probed nets, and the spread runs sweep only the fit windows (T3). See doc/runner.md, section Memory and batches.
     - tests/test_sweep.py in CI holds the peak memory of a ten-sample batch at 12 supplies within 20% of a one-sample batch, and a copy without ``destroy all`` and ``remcirc`` must peak more than 20% higher. ``make study`` on 2026-12-25 (runs tt-n100-seed1 and fs-n100-seed1, doc/study.md) swept 100 samples at 52 supplies at tt and fs in 593 s (9.9 min) on 8 workers on 8 cores, with each ngspice process at 18 MiB.
   * - S1
     - In a supply sweep with mismatch an fs read can lose one data state together with its unstable neighbour while the other data state, an unstable crossing and the middle state M remain. The routine then takes M for a data state and prints a positive SNM where 0 is right, so the fitted minimum supply comes out too low.
     - Every SNM-based figure at low supply (study, DRV).
     - Both data states of each sample are followed down from 1.2 V, and the SNM is 0 once either has vanished, in the routine and in the brute-force search (doc/benches.md, section SNM routine).
     - tests/test_snm.py on tests/cases/snm/read_fs_lost_state, in both curve orders, has an fs read with a 6 mV gate offset on one pull-down lose its q-low state between 0.24 and 0.23 V, where the followed SNM is 0 and the lone butterfly reads 3.4 mV. The DRV is not covered, because its bisection follows no state, and a state lost between two of its evaluations goes unseen. Its post script fails a butterfly with more than two stable crossings (tests/test_drv.py), which none of the 200 runs of ``signoff run`` on 2026-12-25 had (doc/benches.md, section Data retention voltage).
   * - T1
     - The lone bitcell has no ties, and its neighbour draws its edge implants and n-well. Extracted alone, its nmos and pmos bodies sit on two floating nets, VSS comes in two pieces and the pull-up diffusion areas read 0.066 against 0.111 um2 in the tap, cell, tap row, so an own extraction of the lone cell cannot match the schematic.
     - Blocks sign-off on the own extraction, and every row and fault that runs on it.
     - ``snipcell.pex.extract`` extracts the row build/gds/taprow.gds (tapstrap, bitcell6t and a mirrored tapstrap) and keeps the bitcell's devices and the wiring inside its boundary. The ties of the tap cells put the bodies on VSS and VDD and join the two VSS rails (doc/extraction.md, section Devices and nets).
     - tests/test_pex.py in CI checks six devices with their bodies on VSS and VDD, one VSS net, diffusion areas equal to Magic's and the lone cell refused. It holds the total and the VSS capacitance within 0.5 to 2 times Magic's, 0.71 and 0.50 at commit 008c003 on 2026-12-26, and 0.73 and 0.55 before the tap cell gained its Metal3 straps (doc/extraction.md, section Bitcell against Magic).
   * - T2
     - The cells carry VDD and VSS only as Metal2 rails along x, so the rails of two columns meet only through the substrate or the n-well. On a tap, cell, tap row with one VSS label signoff passed drc and failed lvs, and a label on every rail made lvs pass, which would join the array's 36 VSS and 18 VDD rails by name only.
     - Array lvs, or an array joined by labels alone.
     - The tap cell carries a VSS and a VDD strap along y on Metal3 with Via2 onto the rails of its net, so the three tap rows join every column's rails, and each VSS strap runs on to the guard ring. The top cell has one VDD and one VSS label, on the middle tap row (doc/array.md, section Ports, labels and the supply grid).
     - ``signoff run signoff/array.toml`` in CI passes lvs on the core with 1944 devices and 50 ports (clean clone of commit 008c003, 2026-12-26). tests/test_array.py checks the single VDD and VSS labels, the straps' width, spacing, Via2 enclosures and nets, and two straps as tall as the array in every tap row. The bitcell's two sign-off runs on the changed tap cell ended OPEN on the same rows with the same figures.
   * - T3
     - At the kit's mismatch the worst-case curves do not reach zero inside 0.18 to 1.2 V (hold 12.2 mV at 0.122 V, write 24.3 mV at 0.18 V). With gate-series spread the read v0 moves from about 0.156 V (3 sigma 20 mV) to 0.548 V (150 mV), at 150 mV and 0.18 V 5 of 100 samples hold no q = VDD state and stop the write post script, and one window for every spread needs 0.16 to 0.62 V, about 22 minutes on 8 cores.
     - The minimum supply and v0 against spread undefined or pure extrapolation, and the study's time.
     - ``snipcell.study.spread`` bisects for each level's worst-sample zero on the 20 mV grid carried down to 0.02 V and walks the five grid supplies above it. A curve with no zero in range and a sample that loses its state or is not written (read as 0 and counted) each have a written rule, and the 0.18 to 1.2 V tables stay for the base sweep and the full sweeps at 20, 50 and 150 mV (doc/runner.md, section Threshold spread).
     - tests/test_spread.py in CI checks the bisection on six made-up zeros from 0.02 to 1.18 V within eight probes, the window of a worst sample above 0 at the foot or at 0 at the top, two lost samples at chi = 150 mV reading 0 without a failed run, and no v0 from two points above 0. ``make spread`` on 2026-12-25 (run spread-tt-n100, commit bfd301d, doc/study.md) took 8.2 min for the search and windows on 8 workers on 8 cores against an aim of 10, and 24.2 min in all. Its read v0 is 157 mV at 20 mV and 475 mV at 150 mV, and at 150 mV and 0.18 V 7 of 100 samples hold no q = VDD state and 8 are not written.
   * - U1
     - signoff names an extracted net after the schematic only where the match tells it apart, so on a 4 by 4 probe all 12 dummy latches came back unnamed and the 4 data latches named. A nodeset on a missing node is only a warning and the state check then voids the run, and an unset latch sits at q = qb = 0.50 V, so at ff the 68 dummies would draw about 1.2 mA against 256 nA.
     - The retention row never met.
     - Edge dummies hold no state. ``bitcell6t.dummy`` straps q to VSS and qb to VDD in Metal1 with the access gates on VSS, so a dummy leaks as a cell holding 0, and the tiler's list holds the 256 data latches only (doc/array.md, section Core and dummies).
     - tests/test_array.py in CI checks each dummy's straps and missing storage labels, and on tilings of 2 rows by 2 and by 3 columns which dummy-column gate sits on WL. After ``signoff extract signoff/array.toml array16x16`` (``make test``) the 512 storage nets of the list are all found apart, and the retention bench prints latches = 256 at every corner. At ff its 161.76 nA is 0.967 of the sum of 324 extracted cells and the periphery simulated alone (``python -m snipcell.study.retention``, 2026-12-26).
   * - U2
     - signoff refuses a command bench that never reads ``$SIGNOFF_NETLIST``, whatever ``no_corners`` says, and the rule script read only the GDS. ``tap_distance`` would then never be judged, and the tap-row fault would end in a crash, which is no catch.
     - The tap-distance row and its fault test nothing.
     - The bench ``taps`` passes the extracted netlist with the GDS, and the script fails unless it measured a tie distance for exactly as many transistors as the netlist has MOS devices, counted through its subcircuits with ``m`` and ``ng`` (doc/rules.md, section Command).
     - ``signoff run signoff/array.toml`` in CI (``make test`` at commit bb3f575) prints ``spec.tap_distance=6.1`` and judges the 10 um and the fault ``tap_row_deleted`` on ``spec:tap_distance``. tests/test_rules.py and tests/test_array.py measure the distance against a hand calculation, 6.100 um on the array over 2088 transistors (1944 before the periphery rows), and 9.45 and 10.09 um for two columns tied at their ends with 12 and 13 words. In tests/test_rules.py a copy of the extracted netlist with one device more fails with exit 2 and prints no figure.
   * - U3
     - The march's 224 s a corner was measured without parasitics. With RC splitting, 30 ns took 95 to 104 s a run with five corners at once on 8 cores, so 200 ns would bring the array sign-off to 15 to 18 minutes against its 15.
     - The array sign-off's time.
     - A 5 ns cycle and ``tran 20p 100n`` with parasitics ``c`` unless resistance is shown to matter. The write driver must flip the far cell, and the precharge restore a bitline to 90% of VDD, each within a quarter cycle (doc/array.md, section Precharge and write driver).
     - ``make periphery`` (2026-12-26) flips word 0's cell in 225 to 324 ps and restores the bitline in 159 to 258 ps over the five corners against 1.25 ns, and the review's 30 ps for the flip was not reproduced. ``signoff sim signoff/array.toml march`` (2026-12-26) passes at the five corners with a smallest split of 257.94 mV (ss), 2.80 mV from its 5 ps repeat (R7). On signoff's rc extraction at ss the same deck, run to its end outside sign-off with KLU (46.7 minutes, 2026-12-26), has no fail and a least split of 255.71 mV, every read 0.80 to 3.29 mV below its figure with capacitance alone (doc/array.md, section Resistance).
   * - U4
     - signoff takes a bench's cell from what its deck instantiates. A probe listing only tapstrap with our hold deck gave "bench hold instantiates none of the cells tapstrap", so a peer run through our unchanged decks ends in an error.
     - The peer comparison prints nothing.
     - The peer script also writes copies of our decks under build/peer/ that differ only in the cell's name, and the wrapper keeps our port order and the labels q and qb.
     - ``signoff sim signoff/peer.toml hold read --corner tt`` prints snm_mv for the kit cell (doc/peer.md), and tests/test_peer.py checks that each peer deck differs from ours only in the cell's name.
   * - U5
     - The array's shortest bench is taps, on which no corner bears, so a crossing run of it tests nothing. Retention at ff and 125 C is 5.6 uA on the review's stand-in, 20 times its row, and the plan named no low supply and left out the crossing of passives against transistors.
     - A crossing run that tests nothing, and a foreseeable miss unrecorded.
     - Each block runs its shortest bench on which a corner bears, the array retention and one march at ss and -40 C, with 1.08 V as the low supply. No mend removes leakage, so the hot retention miss is listed with its figure, and the passive crossing does not apply because there is no resistor or MIM and the kit has one wiring corner.
     - ``make crossings`` at commit 986a035 (2026-12-26) writes doc/crossings.md. Every bitcell row holds at every crossing, the read SNM at 125 C and 1.08 V by 2.1 mV (ff), and the march at ss and -40 C has no fail. Retention at ff, 125 C and 1.08 V is 4998 nA, 30.9 times its 27 C figure, a listed miss. tests/test_crossings.py covers the generator.
   * - V1
     - The landed bitcell beside the landed tap cell, which ties the n-well to VDD, with only the schematic's pmos bodies moved to a port VNW, passed ``signoff run --only lvs`` ("6 devices and 6 ports match") and extracted as ``X0 qb q VDD VNW sg13_lv_pmos``. A lone cell extracts with its well floating and named from the schematic, so the benches drive VNW themselves and a strap on the wrong net reaches no row.
     - The fault ``nwell_on_vdd`` can never be caught, and a wrong strap passes every check.
     - The low-voltage cell is signed off inside a row block (tap, cell, mirrored tap, ``row = false``, wells tied inside), and the benches simulate that block. The fault patches the row's schematic and the tap generator together, so LVS still matches and the read SNM falls to the unbiased 50.2 mV at fs.
     - Open, key ``bitcell_lv:faults``. ``signoff run signoff/bitcell_lv.toml --only faults`` is to judge ``nwell_on_vdd`` on ``spec:read_snm``, and a pytest is to show the extracted row's pmos bodies on the tap's VNW net.
   * - V2
     - The n-well stripe runs through every word of a column and a word is written in every column, so held cells sit at the write bias. At 0.4 V the write row needs more than 1.0 V of bias at sf (79.6 mV at 0.8 V, 99.6 at 1.0, 120.0 at 1.2), where the hold SNM at fs is 88.0 and 74.8 mV.
     - The hold row met in sign-off and missed in any array.
     - The hold row is the worst over the corner's hold, read and write biases, kept for each process corner (set for each die after test, as adaptive body bias is). The pick then meets hold, read, write and hold current on a plain deck with 0 V for read and 0.4 V for write and hold at fs, 0.4 V for read and 1.2 V for write and hold at sf, and 0.4 V for read and write and 1.2 V for hold at ff.
     - Open, key ``bitcell_lv:spec``. The hold bench is to print the worst SNM over the three biases, and the closing note is to give the bias table and each corner's three hold figures.
   * - V3
     - The SKY130 KLayout deck lacks the device rules that ``mos`` needs (poly.4, poly.5, poly.7, poly.8, licon.5a, licon.5c, licon.8, licon.8a, licon.11, licon.14, difftap.5, difftap.8 to 10, nwell.5, nwell.7, nsd.5a, psd.5a), gives licon.1 no number and lists some rules twice, for the periphery and for areaid:ce. Magic's ``sky130A.tech`` has them by name (poly.8 as 130 for standard devices and 110 in the core).
     - ``mos`` cannot be drawn on SKY130 without retyping values.
     - Rule values are read from Magic's tech file by rule name, periphery values only, and a rule that the primitives ask for and the file lacks is an error.
     - Open, key ``library:sky130_technology``. A pytest is to fail on a missing rule name and check one rule that has a core and a periphery value.
   * - V4
     - The 8T read-port ratio at 0.4 V on an RA and RD stack is 672 to 5,293 over five corners and three sizes at 27 C against the row's 100, so no sizing fault can fail it. At ff and 125 C it is 48 and 32, at 0.36 V 28 and 22, and at tt and 125 C 83 and 76.
     - A row that cannot fail where it is judged, and a foreseeable miss with no mend.
     - A second 8T fault, ``read_access_gate_on_vdd`` (about 1/15), must fail ``spec:read_port_ratio_0v4``, and the hot figures are listed at the crossings.
     - Open, key ``bitcell8t:faults``. ``signoff run signoff/bitcell8t.toml --only faults`` is to judge both 8T faults, and the crossings document is to list the hot ratio.
   * - W1
     - An extraction not proved on a plain wire can be wrong by a factor of 2 in resistance or capacitance, or read one layer's values for another, and still give a netlist that sign-off accepts. signoff asks only that it match the schematic and hold at least half of Magic's capacitance.
     - Every figure signed off on the own extraction.
     - A Metal1 and a Metal2 wire with a Via1 at each end, 0.2 by 100 um, alone and 0.3 um from a parallel neighbour, are extracted and compared with hand figures from the ITF values, sheet resistance times squares plus the vias and Sakurai and Tamaru's formulas (doc/extraction.md, section Proof on plain wires).
     - tests/test_pex.py in CI, within 1% in R and 10% in C, gives 54.89 against 54.89 Ohm and 8.93 against 9.01 fF on Metal1, 61.82 against 61.82 Ohm and 7.81 against 7.85 fF on Metal2 with vias, and a coupling of 5.37 against 5.48 fF (Metal1) and 7.02 against 7.15 fF (Metal2). Values just past either bound fail, the Metal1 wire drawn on Metal2 misses both Metal1 figures, and a via stack with its Metal2 drawn on Metal3 is refused. The Metal1 coupling at 0.3 um, 0.45 of the sidewall capacitance in the kit's Magic rules, is a listed miss (an xfail).

Minor points
------------

- Every ngspice and xschem run of the project sets ``PDK=ihp-sg13g2``, because this machine sets ``PDK=sky130A``.
- The project's own runs read a ``.spiceinit`` that ``snipcell.spice`` writes with the kit's OSDI files by absolute path, and signoff writes its own set-up.
- xschem needs an existing HOME folder, so ``make setup`` and the netlist rule make ``$HOME/.xschem``, and xschem runs with ``set undo_type memory``.
- The runner and the supply sweep draw under ``.option seed``, where a ``reset`` keeps the sample and ``set rndseed`` would draw a new one, and the sweep sources each sample from a file that sets it, because a ``setseed`` before ``source`` draws a new sample at the first ``reset`` (seen in a two-transistor probe, tests/test_sweep.py).
- Both sweeps of a butterfly force the same instance (``xdut``), and the supply, bitlines and wordline of the hold, read, write, drv and leak benches follow ``{vdd}`` or 0 (tests/test_benches.py).
- The smallest split has a second simulation at a 5 ps step (R7) and the retention current a sum of its parts simulated alone (U1). The march's count of fails is tested on made-up tables and on a cell cut from its wordline (tests/test_march.py).
- The peer configuration stays out of CI's signoff runs and runs under ``make peer``, and no subcircuit of the project's own takes ``m=`` ("snip-cell: architecture", section 10).
