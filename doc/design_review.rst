Design review
=============

The plan was broken by reviewers who got only the requirements and the plan. Each row gives the failing case they showed, its severity, the fix taken into the plan (or the reason for none), and the test or run that covers it in this project. The status column says where that test stands today. Rows DR1 to DR16 come from the review of the first release (NISOT design review, DR1 to DR16). Rows R7.1 and R7.2 come from a second reading of the plan against the specification. Rows RC1 to RC15 come from the review of the two changes that followed R7.1 and R7.2, by a reviewer who got only the requirements, the plan and the change. Rows PC1 to PC6 come from a review of four later changes to the plan (the drain axis of the tables, the sizing's search and tie-break, the gradient bench's placement, and the square of the plain mirror), by a reviewer who got only the requirements, the plan and the changes. Rows RP1 to RP5 come from the review of the read path plan after the first layout, by a reviewer who got the requirements, the plan and the step that builds the read path (NISOT design review, section "Review of the read path plan, after the first layout"). Rows PR1 to PR4 come from the review of the plan change for stage 1's read path rows and the PMOS variant, by a reviewer who got the requirements, the whole plan, the change and the locked files (NISOT design review, section "Review of the plan change for stage 1's read path rows and the PMOS variant"). Rows PV1 to PV4 are faults found while the PMOS variant's model, sizing, views and benches were built (stage 2, step 1), and rows PL1 to PL5 while its layouts were drawn and checked (stage 2, step 2), each shown by the run or test it names. Row FD1 comes from a random fault draw on the first landed layout (seed 1225, twelve edits of the built Magic Tcl, each followed by Magic, ``signoff run --only drc,lvs,pex,spec`` and the ring check). Row RD1 is a read path claim found wider than its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - Cascodes on the substrate at VDD = 5.5 V: the bulk current of 4 adds to Iout, error near 1 % and Rout 3 to 4 MOhm.
     - high
     - Each cascode in its own isolated p-well over deep n-well with its body on its source, deep n-well at the new pin ``vdd``.
     - dc bench at ``sf`` 125 °C and ``fs`` -40 °C on the extracted quad in ``signoff run``; the substrate-body case in tests/test_kit_cases.py must fail the Rout row.
     - met in ``signoff run signoff/nisot.toml`` (least Rout 303 MOhm); the substrate-body case reads 1.10 MOhm at ``sf`` 125 °C 5.5 V and fails the row, as it must
   * - DR2
     - At VDD = 3.0 V the ideal input source drives V(iin) above VDD and every row still passes.
     - high
     - Binding row ``input_headroom``; the dc bench fails when V(iin) lies above VDD.
     - the row at 30 points in ``signoff run``; the V(iin) above VDD case in tests/test_benches.py.
     - met at 30 points (least 0.683 V at ``fs`` -40 °C 3.0 V); the above-VDD cases void the bench
   * - DR3
     - A constant alpha gives the quad's even-part residual with the wrong sign.
     - high
     - alpha fitted as a quadratic in dT; two-temperature check with an even-part case.
     - the two-temperature check in tests/test_twotemp.py, with its even-part case at five corners, three temperatures, both supplies and each of the four devices; the planted fault ``tangent_alpha``.
     - every case holds; ``tangent_alpha`` is caught by its even-part cases in ``signoff run``
   * - DR4
     - 200 um² a bottom device at gm/ID near 10 gives 3 sigma of 2.5 % against 2 %.
     - high
     - Mismatch held at -40 °C with a factor of 1.22 on sigma; the first cut uses gm/ID near 5 (doc/first_cut.md).
     - the 40-pair mismatch deck against Pelgrom in tests/test_mismatch.py; the sigma row of the proof (doc/model.md), Pelgrom against 40 instances of the cell on the kit's mismatch section at ``tt`` -40 °C 5.5 V; the sizing holds the row with the factor 1.22 (doc/sizing.md); the mismatch row in ``signoff run``.
     - proof sigma 0.421 % against 0.385 %; mismatch binds the sizing at 1.54 % predicted; the row is met at 1.15 % after extraction
   * - DR5
     - The NMOS extremes of the kit are ``fs`` and ``sf``, not ``ss`` and ``ff``.
     - medium
     - Every row at all five corners; the first cut is sized at ``fs`` -40 °C.
     - every row at five corners in ``signoff run``; ``nisot size`` holds every row at all 30 points of the five corners; the proof at ``fs`` -40 °C and ``sf`` 125 °C.
     - every row met at five corners in ``signoff run signoff/nisot.toml``, except ``gradient`` (no bench yet)
   * - DR6
     - An own mismatch deck on ``tt`` draws no mismatch, so any size passes.
     - medium
     - Own mismatch decks load ``tt_mm``; a deck whose samples all agree fails.
     - the plain ``tt`` case in tests/test_mismatch.py must be refused.
     - passes
   * - DR7
     - The trip resistance follows ``res_high_po``, which moves past ±15 % at the passive corners.
     - medium (stretch row)
     - R_nominal from the kit model at ``tt`` 27 °C, bisection from ±40 %, compensated reference as the row's study.
     - the readpath bench at 30 points in ``signoff run``; the trip study (doc/readpath_study.md).
     - met on the schematic with the tracking output MT, from -8.51 % to +9.19 % (``signoff run`` and ``make readcheck`` in ``make test`` on commit e24a83e); the trip now moves with the bias current, which the bench holds ideal
   * - DR8
     - The CI budget left out the kit load of each ngspice process.
     - medium
     - Own decks load the kit once and loop inside the process; the budget was restated.
     - ``.ci/run`` prints the wall time of each step; the README records them.
     - see README
   * - DR9
     - A bulk current on 0.5 V VDS knots overstates the least Rout by 11 % to 36 %.
     - medium
     - VDS every 0.1 V from 3 V to 5.5 V and the bulk current interpolated in its logarithm.
     - the model's least Rout against ngspice on the substrate-body case, in the proof of doc/model.md.
     - the model's least Rout from 5.4 V to 5.5 V on the substrate-body variant reads 1.106 MOhm against 1.100 MOhm from ngspice at ``sf`` 125 °C (proof row ``substrate_rout``, 10 %)
   * - DR10
     - A 10 °C gradient at 125 °C asks the tables for 140 °C.
     - low
     - Tables from -60 °C to 150 °C; a request outside the grid is an error.
     - a table request at 155 °C and just past every other grid edge must fail, in tests/test_tables.py.
     - passes
   * - DR11
     - The plain mirror's scaling ratio is undefined in directions 1 and 5.
     - low
     - Ratio 10 ± 1.5 in directions 2 to 4 and 6 to 8; directions 1 and 5 under a tenth of the worst.
     - the scaling checks of the gradient study (doc/gradient_study.md, tests/test_gradient_study.py).
     - holds at ``tt`` 27 °C and ``sf`` 125 °C: the ratio between 10 °C and 1 °C lies within 10 ± 1.5 in directions 2 to 4 and 6 to 8, and directions 1 and 5 stay under a tenth of the worst
   * - DR12
     - The quad drawn upside down against Table II swaps the diagonal cases.
     - low
     - 1 and 2 in the upper row, 2' and 1' below.
     - the placement test in tests/test_layout.py; the Table II study lists each device's temperature beside the paper's (doc/gradient_study.md).
     - passes; the quad's paper cases follow Table II in sign, except the axial pair 3 and 7, whose sign the bias feed's first-order residual sets (doc/quad_axial.md, own:gradient_study:quad_axial)
   * - DR13
     - The systematic-error proof could not see a factor of 2 at small figures.
     - low
     - Each prediction is compared where its figure is large, with a relative tolerance.
     - the proof table of doc/model.md: the error rows are taken at the Vout below the window where ngspice reads 0.5 %, and on the substrate-body variant at 5.5 V where it reads 2.5 %.
     - 113 of 113 rows hold
   * - DR14
     - The printed equation (1) does not cancel under a uniform temperature.
     - low
     - The project derives the network itself and compares term by term.
     - doc/model.md sets the derived closed form beside the printed equation (1); tests/test_mirror_network.py holds the network to the closed form, and the uniform step to the shift of V(iin) over Rout; the uniform row of the proof holds the real devices against ngspice.
     - passes; the printed form also carries the opposite sign on every temperature term
   * - DR15
     - A dummy at ``vss`` inside an isolated p-well would be forward biased.
     - medium
     - A dummy in an isolated p-well ties to that p-well's source net.
     - LVS of the drawn dummies and the dc bench on the extracted netlist, in ``signoff run``.
     - LVS passes with the dummies on ``bias`` and ``mid``; the dc rows are met on the extracted netlist
   * - DR16
     - ``[[rebuilt]]`` on the design file cannot hold unless the sizing runs again.
     - low
     - The sizing is deterministic, and a test compares its result with the committed design.
     - tests/test_sizing.py runs ``nisot size`` and compares its design file with the committed one.
     - passes
   * - R7.1
     - Capacitance-only extraction leaves wiring resistance out of every dc row. A 256 ohm strap in the source of one half would move Iout by about 1.3 % while the row still reads near 0.01 %.
     - high
     - ``cascode_quad`` is extracted with parasitics "rc". The extracted netlist holds 802 wiring resistors, about 20.5 ohm from the source of each half to the ``vss`` pin, and the worst systematic error moved from 0.005 % on the schematic to 0.022 % after extraction.
     - every dc row on the rc netlist in ``signoff run``; the planted ``unpaired_source_strap`` fault; ``nisot wiring`` against a separate ngspice run
     - fixed
   * - R7.2
     - In the planned slots the centroid field gives 1 and 2 only about 3.3 °C of the 10 °C span in direction 3, and holds 3 and 4 far from the paper's 25 °C, so the study cannot reproduce Tables I and II.
     - medium
     - The gradient study adds runs at the paper's device temperatures, and the plain mirror is drawn on a true square. The sign-off row keeps the centroid field. The rules are in the developer notes.
     - the paper-temperature runs of the gradient study (doc/gradient_study.md)
     - built; 64 of 66 checks hold at commit db35b2e, the axial quad pair stands in signoff/pending
   * - RC1
     - Nothing showed that "rc" keeps a strap that is small against 1/gm of a half.
     - high
     - A planted fault draws an unpaired resistive strap in the source of one half, which must fail ``spec:systematic_error``.
     - fault ``unpaired_source_strap`` in ``signoff run``
     - see signoff/nisot.toml
   * - RC2
     - At a lower gm/ID the strap escapes the systematic row, and only the mismatch row on the same netlist can see it.
     - medium
     - Every row, the mismatch row included, runs on the rc netlist. The sizing keeps a wiring allowance inside the mean budget.
     - ``signoff run``; the sizing holds the systematic error at half its limit, which leaves the rest to the wiring (doc/sizing.md)
     - done; the extracted netlist reads 0.022 % against the model's 0.0036 %
   * - RC3
     - A gate strap that carries drain current would offset the gates of 2 and 2'.
     - medium
     - None needed in this layout. The current of 1 leaves the ``bias`` bar between the via and the drain of 1, so the gates of 2 see no drop, and the bar's resistance is in the rc netlist.
     - the dc rows on the rc netlist
     - done
   * - RC4
     - LVS of an rc netlist would break the merging of 1 and 1'.
     - medium
     - None needed. signoff matches a layout extracted without resistance.
     - LVS in ``signoff run`` (6 devices and 4 ports match)
     - done
   * - RC5
     - Under rc the halves of one group are no longer exactly in parallel, so a group-wide temperature can misplace up to 0.05 %.
     - low
     - The gradient bench matches devices to the layout by position.
     - the gradient bench in ``signoff run``; tests/test_gradient_bench.py
     - done: each extracted transistor is matched to the layout by the channel position from Magic's .res.ext file of the same run, and its nets are held to the layout's
   * - RC6
     - A probe of a split net reads the piece that holds the label, and no piece may keep the bare name.
     - low
     - Only a trailing ``__`` and its suffix are stripped, and a net with no bare piece fails the bench.
     - tests/test_gradient_bench.py
     - done
   * - RC7
     - The place of the ``vss`` pin decides which segments are shared by input and output.
     - low
     - The quad is point-symmetric about its centre and the ``vss`` track runs on the centre line, so the sources of 1, 1' and of 2, 2' see 20.67 and 20.48 ohm. The datasheet names the pin.
     - ``nisot wiring`` on the extracted netlist
     - done
   * - RC8
     - A fallback chosen at run time could replace the sign-off figure with an own one.
     - medium
     - None taken. signoff extracts resistance for this cell, so no own dc check stands in.
     - ``signoff run``
     - done
   * - RC9
     - With the plain mirror on "c" and the quad on "rc", the study compares two extraction modes.
     - low
     - ``cascode_plain`` is extracted with "rc" too.
     - ``cascode_plain`` in ``signoff run`` (parasitics "rc")
     - done
   * - RC10
     - The plain layout does not put 1, 2, 3 and 4 on a square, which is the root of R7.2.
     - medium
     - The plain mirror is drawn on a true square.
     - ``cascode_plain`` layout and tests/test_layout.py (1 to 2, 3 to 4 and the row distance are all 21.69 um)
     - done
   * - RC11
     - Printing the paper's figure beside ours checks nothing, since the process differs.
     - medium
     - The study holds a pattern (signs and ratios of opposite directions) and the model solve, and cites the tables by title and number.
     - tests/test_gradient_study.py
     - done
   * - RC12
     - Holding 3 and 4 at 25 °C means a step of 65 °C or 100 °C at the other run temperatures.
     - medium
     - 3 and 4 stay at the run's own temperature, and the study runs at ``tt`` 27 °C.
     - the Table II runs of the gradient study
     - done
   * - RC13
     - The paper-temperature case hides the cascode term that may set the quad's gradient row.
     - low
     - The study prints the sign-off field case beside it, split into cascode and bottom-pair shares.
     - the share table of the gradient study
     - done
   * - RC14
     - A paper-temperature mode in the sign-off bench would make ``adjacent_quad_pair`` pass.
     - low
     - The mode exists only in the study, and the sign-off bench refuses it.
     - the gradient bench has no paper-temperature mode; the fault ``adjacent_quad_pair`` in ``signoff run``
     - done
   * - RC15
     - The corner map and the 1 °C runs of the paper-temperature study were not defined.
     - low
     - The map and arrows follow the paper's figures, with the 1 °C runs and one asymmetric case.
     - the gradient study: arrows and corners of Tables I and II, the 1 °C runs and device 1 alone
     - done
   * - FD1
     - The via under the ``vdd`` pin drawn without its cut. The pin sits on an isolated metal 2 pad and the deep n-well and its n-tap ring float, yet DRC, LVS and every row pass, because no device terminal is on ``vdd`` and Magic extracts no well junction.
     - high
     - An own well check (``nisot wellcheck``, run by ``make test``) traces every deep n-well and every n-tap over it through the wells, li and metals to a ``vdd`` label on metal 2 with KLayout's connectivity, and fails otherwise.
     - the planted fault ``floating_deep_nwell`` in ``signoff run``; the small layouts of tests/test_wellcheck.py
     - caught (``signoff run``, faults 5 of 5)
   * - PC1
     - The 5 mV floor of the drain axis lay above the output cascode's VDS at the compliance edge at -40 °C for wide or short cascodes (2.4 mV to 4.7 mV for 30/1 to 60/1 um), so the sizing counted such candidates against the compliance row although the model could not judge them.
     - medium
     - Drain points at 1 mV and 2 mV, and a candidate that asks the tables for a bias past their grid is set aside and listed in doc/sizing.md, not counted against a row.
     - tests/test_sizing.py (requests past the tables set a candidate aside, a supply failure does not); doc/sizing.md lists 0 candidates off the tables
     - fixed; 10 candidates now meet every row at the least area, against 6 before
   * - PC2
     - The field's scale on the four bottom halves has no meaning for the plain mirror, whose 1 and 2 are drawn whole.
     - medium
     - None needed in the code: the bench and the study scale the plain mirror on the centroids of the whole devices 1, 2, 3 and 4.
     - tests/test_gradient_bench.py (corners of a quad and of a plain mirror); the field tables of doc/gradient_study.md give 1, 2, 3 and 4 at ±5 °C
     - done
   * - PC3
     - The dummies have no device of the model, so they have no offset rule.
     - low
     - None needed: the bench gives no offset to a transistor whose terminals share one net, since it carries no current.
     - tests/test_gradient_bench.py (the dummy gets no offset)
     - done
   * - PC4
     - The bench needs the resistance extraction, while the plan configures "c".
     - low
     - None needed: both mirror cells are extracted with "rc" in signoff/nisot.toml.
     - ``signoff run``
     - done
   * - PC5
     - With 0.15 V drain steps at the knee, the model's least Rout at the bottom of the window (1.5 V to 1.6 V) read 1039 MOhm against 697 MOhm from ngspice at ``fs`` -40 °C, and the proof looked only at VDD - 0.5 V and VDD.
     - low
     - Drain points every 50 mV from 0.1 V to 0.4 V, and a proof row for the secant from 1.5 V to 1.6 V at every proof point.
     - the proof of doc/model.md
     - holds: 713 MOhm against 696 MOhm at ``fs`` -40 °C
   * - PC6
     - Two cascode sizes of equal area tied in their least room (the mismatch row, 1.540218 % against 1.540217 %), so the choice between them fell on a difference of 1e-6.
     - low
     - Rooms are compared row by row from the least, each rounded to 0.001 of its limit, so a tie goes to the candidate with more room in the next row.
     - tests/test_sizing.py (ties in both orders)
     - fixed; the sizing takes cascodes of 50/2 um, whose input headroom has 0.169 of room against 0.140 for 40/2 um
   * - RP1
     - A latch on the bare drains kicks them unequally at the clock edge, since ``res_high_po`` puts its capacitance on the reference node and the ideal bit resistor has none; the stand-in's trip read -10.5 % at 3.0 V and -17.9 % at 5.5 V.
     - high
     - A preamplifier between the drains and the latch, and RDUM on ``bit`` with the capacitance of half of RREF (doc/otp_read.md).
     - ``test_trip_agrees_with_branch_currents`` in tests/test_readpath.py: R_trip of the bench within 1 % of R_ref I_ref / I_bit at ``tt`` 27 °C, 3.0 V and 5.5 V; ``test_dummy_matches_the_reference_capacitance``
     - passes (``make test`` on commit e24a83e); the bench read the trip at ``tt`` 27 °C 3.0 V at -0.010 % of the balance of the branch currents
   * - RP2
     - With a largest step of 0.2 ns to 1 ns a read at 0.97 of the trip is decided wrong, and the bisection gives -4.52 % at 0.5 ns against +0.01 % at 0.05 ns.
     - medium
     - The largest step is 0.05 ns up to the sampling instant, and the last bracket is read again at half the step; a changed decision or a longer step voids the run.
     - every run of the readpath bench; ``test_changed_decision_on_the_last_bracket_voids_the_run`` and ``test_step_limit`` in tests/test_readpath.py
     - passes; no point of ``signoff run`` was voided (``signoff run`` on commit e24a83e)
   * - RP3
     - ``dout`` is reset in precharge, so a read of 2 R_nominal gives no edge and its decision time is undefined.
     - medium
     - The decision is timed on the latch's two complementary outputs, which must be full swing and opposite at the sampling instant; an output latch holds ``dout`` and ``doutb``.
     - ``make readcheck`` at every point of ``signoff run``; the fault ``swapped_sense_inputs``
     - every read right within 1 ns at 30 points (``make readcheck`` on commit e24a83e, longest 0.208 ns); ``swapped_sense_inputs`` caught in ``signoff run``
   * - RP4
     - A series reference of ``res_high_po`` and ``res_xhigh_po`` cannot hold ±15 % at both temperature ends of the low passives, and a 0.5 % bisection is as wide as the margin at ``ff`` 27 °C.
     - medium
     - The series and tracking routes are the study's analysis, and the attempts are current-ratio designs; the bisection ends at 0.1 %.
     - the study's table of attempts (doc/readpath_study.md); the stretch row at 30 points in ``signoff run``
     - analysis and four attempts in doc/readpath_study.md; the row is met at 30 points from -8.51 % to +9.19 % on commit e24a83e
   * - RP5
     - The CI budget left out the readpath bench (8 s to 11 s of CPU a point) and its fault.
     - medium
     - A fine step only up to the sampling instant; ``swapped_sense_inputs`` reads one point with its own command; the README's table of CI step times gains the new lines.
     - the README's table of CI step times
     - clean-clone ``.ci/run`` of commit e099961 on 2 cores passed in 12.7 minutes: the bench took 146 s of CPU over 30 points (4.1 s to 6.0 s a point), and ``swapped_sense_inputs``, timed alone, 5 s
   * - PR1
     - A pfet diode stack with the NMOS design's sizes gives V(iin) = -0.30 V at ``sf`` -40 °C 3.0 V against the locked 0.5 V, and reaches 0.5 V only with halves of about 250 um.
     - high
     - The PMOS input branch is self-biased: the gates of 3 and 4 sit at ``iin``, and a ``res_high_po`` between ``iin`` and the drain of 3 drives the gates of 1 and 2.
     - the PMOS dc bench's ``input_headroom`` at all 30 points (``signoff run signoff/nisot_pmos.toml``), and the model's V(iin) in the proof table at ``sf`` -40 °C 3.0 V, within 30 mV (stage 2, step 1)
     - met on the schematic: V(iin) is at least 0.610 V at all 30 points (``ss`` 125 °C 3.0 V, ``signoff sim signoff/nisot_pmos.toml dc --schematic`` on commit f6932ed); the proof reads 0.6236 V against 0.6233 V at ``sf`` -40 °C 3.0 V; after extraction in stage 2, step 2
   * - PR2
     - The two-temperature check alters its own gate sources, so a wrong pfet sign in the gradient bench's offset writer passes it; the quad's gradient row cannot see a flipped cascode term; LVS cannot see a missing p+ ring around the PMOS cells.
     - high
     - The two-temperature check runs its shifted cases through the bench's writer on a one-device cell of the design's polarity, with the fault ``flipped_pfet_offset`` planted in that writer; a proof row holds each direction of the plain PMOS mirror with its sign; ``missing_guard_ring`` of the PMOS cells must fail the ring check.
     - the faults ``flipped_pfet_offset`` and ``missing_guard_ring`` of ``signoff/nisot_pmos.toml``, and the signed proof row of the plain PMOS mirror (stage 2, steps 1 to 3)
     - in part: the two-temperature check runs through the writer (tests/test_offset_writer.py, tests/test_twotemp.py), and ``flipped_pfet_offset`` is caught on the cascodes 3 and 4 (row PV1); the pmos ``missing_guard_ring`` fails the ring check, which now holds every n-well inside the ring (``signoff run signoff/nisot_pmos.toml``, faults 5 of 5); the signed proof row waits for the pmos gradient bench
   * - PR3
     - At ``ss`` 125 °C 5.5 V with ``iin_ua`` = 18 the readpath bench drove 20 uA and printed +9.19 %, so ``trip_bias`` printed a false pass; ``make readcheck`` keyed its records on corner, temperature and supply, so the first mismatch sample or bias point stopped it.
     - medium
     - The bench takes the bias from ``SIGNOFF_IIN_UA`` and fails on a sign-off parameter it does not use; each record holds corner, temperature, supply, bias and sample; the read check keys on all five, fails a record whose bias is not its row's, and fails a mismatch point whose samples all give the same trip.
     - ``test_trip_follows_the_bias_as_the_balance_does`` and ``test_bench_takes_the_bias_that_signoff_sets`` in pytest; tests/test_readcheck.py; ``make readcheck`` over the 166 read path points in ``make test``
     - fixed: ``trip_bias`` reads +13.018 % at ``ss`` 125 °C 5.5 V 18 uA and -11.670 % at ``ff`` -40 °C 3.0 V 22 uA, and ``make readcheck`` passes over 30, 120 and 16 points (``signoff run signoff/nisot.toml --release`` and ``make readcheck`` on commit 0224bf9)
   * - PR4
     - The CI budget stopped at stage 2: stage 3 runs the 166 read path points again on the extracted netlist and adds the trip under a gradient, and stage 4 adds a second topology, which together pass 60 minutes on 2 cores.
     - medium
     - Budget lines for stages 3 and 4 in the plan; the gradient trip at ``ss`` 125 °C and ``ff`` -40 °C only, with the eight directions in one process; stage 3 times one extracted read path point before it adds its rows.
     - the README's table of CI step times at each step
     - the read path rows of stage 1 are in CI (see the README's table); the stage 3 and stage 4 lines stand in the plan until those stages are built

   * - PV1
     - At -40 °C the pfet halves 1 and 2 of the sized pmos quad sit close to their zero-temperature-coefficient point, where the real first-order change falls to about 1e-6 of ID per K, so the gate offset misses the two-temperature check's 2 % by up to 39 times (``sf`` -40 °C 3 V); at 125 °C a quadratic offset misses the 10 °C step by up to 2.05 %. 517 of 600 cases hold.
     - medium
     - None in this step: the check's limit stays, and the misses stand in signoff/pending as ``own:twotemp:pmos``. The fault ``flipped_pfet_offset`` is judged with ``--devices 3 4``, whose 300 cases hold on a clean copy and all miss under the fault.
     - ``nisot twotemp --design designs/cascode_quad_pmos.toml``; the strict xfails of tests/test_twotemp.py; the fault in ``signoff run signoff/nisot_pmos.toml``
     - open
   * - PV2
     - With every pmos device stepped together, devices 1 and 2 cancel to a few pA/K out of ±10 nA/K, below what the tables resolve, so the proof's uniform-step rows miss ngspice at 9 of 10 points, one in sign.
     - low
     - None: the rows stay out of the default pmos proof and stand in signoff/pending as ``own:proof_pmos:uniform``.
     - ``nisot proof --design designs/cascode_quad_pmos.toml --only uniform iin``; the strict xfails of tests/test_proof_pmos.py
     - open
   * - PV3
     - After the offset writer learned the pfet's sign, the proof still turned each pfet offset itself, so every pmos sensitivity row took the wrong sign and the clean proof failed 40 of 40 rows.
     - high
     - The proof gives every offset in the device's own sense, and only the writer turns it for a pfet.
     - ``test_pmos_offsets_are_given_in_the_devices_own_sense`` in tests/test_proof_pmos.py; tests/test_offset_writer.py; the fault ``swapped_dt_term`` of ``signoff/nisot_pmos.toml``
     - fixed: the pmos proof holds 115 of 115 rows, and ``swapped_dt_term`` is caught (``signoff run signoff/nisot_pmos.toml`` on commit f6932ed)
   * - PV4
     - Magic draws ``res_high_po`` only at the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the 1 um resistors RREF, RDUM and RT of ``otp_read`` cannot be laid out as the design file gives them.
     - medium
     - The pmos sizing takes the 0.35 um width. The read path's resistors must move to a drawable width, with R_nominal made again, before its layout in stage 3.
     - the LVS of the read path's layout in stage 3
     - open (``own:otp_read_layout``)
   * - PL1
     - A pmos design whose via centres fall off the 5 nm grid lost the via's cut in Magic's GDS, which only LVS saw; the crossing metal 2 columns came too close to the ring beside a 1 um dummy (DRC); cascodes wider than the quad left the ``bias`` and ``mid`` columns without their track (LVS). Each showed on one of five other designs run through ``signoff run --only drc,lvs,pex``.
     - medium
     - Via centres and the wiring band on the grid, the columns kept clear of the ring, and ``bias`` and ``mid`` jogging in metal 2 to their cascode's well.
     - tests/test_pmos_layout.py (every via whole and every net's labels joined in metal, for the sized design and four others)
     - fixed; the five designs are clean in DRC and LVS
   * - PL2
     - In the pmos cells no pfet body lies on the substrate, so a guard ring that is missing or open passes DRC, LVS and extraction.
     - high
     - The ring check holds every n-well that touches no deep n-well inside one hole of the p+ tap at ``vss``.
     - the fault ``missing_guard_ring`` of ``signoff/nisot_pmos.toml`` (``make ringcheck``); the cases of tests/test_ringcheck.py, a gap of one grid step and a well one step into the ring among them
     - caught (``signoff run signoff/nisot_pmos.toml``, faults 5 of 5)
   * - PL3
     - A cascode's n-well whose n-tap contacts are left out floats off its source net, and the well check of stage 1 held only deep n-wells to ``vdd``.
     - high
     - The well check holds every other n-well to the net of the sources of the pfets inside it, found by counting pfet channels from the ``vdd`` pin through the drawn wiring.
     - the fault ``floating_cascode_well`` of ``signoff/nisot_pmos.toml`` (``make wellcheck``); tests/test_wellcheck.py (a tie removed, a tie to the wrong net)
     - caught (``signoff run signoff/nisot_pmos.toml``, faults 5 of 5)
   * - PL4
     - The ring check does not hold the ring to ``vss``, and an opening that frees only the resistor's compartment, where no n-well lies, passes it.
     - low
     - None in this step: every n-well stays enclosed, and LVS holds the ring's net through the dummies that tie to it.
     - doc/layout.md, section on the pmos checks
     - open
   * - PL5
     - The pmos quad's area must follow the floorplan that the sizing assumed, or the sizing chooses on a wrong area.
     - medium
     - The floorplan model takes its rules from the drawing layer and the pmos generator, and a test holds the built GDS within 5 % of the prediction.
     - tests/test_pmos_layout.py; the stretch row ``area`` of ``signoff/nisot_pmos.toml``
     - holds: 2436.6 um^2 in sign-off against 2400.1 um^2 predicted (+1.5 %)
   * - RD1
     - Near-trip bits read after the opposite extreme read wrong at the least precharge time, and one inverter with 20 fF holds ``dout`` past 1 ns.
     - medium
     - Both statements name their conditions.
     - runs by hand on commit f251fdf
     - documented
