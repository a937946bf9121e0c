Design review
=============

The plan was broken by reviewers who got only the requirements and the plan. Each row gives the failing case they showed, its severity, the fix taken into the plan (or the reason for none), and the test or run that covers it in this project. The status column says where that test stands today. Rows DR1 to DR16 come from the review of the first release (NISOT design review, DR1 to DR16). Rows R7.1 and R7.2 come from a second reading of the plan against the specification. Rows RC1 onwards come from the review of the change to resistance extraction.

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
     - see signoff/pending
   * - DR2
     - At VDD = 3.0 V the ideal input source drives V(iin) above VDD and every row still passes.
     - high
     - Binding row ``input_headroom``; the dc bench fails when V(iin) lies above VDD.
     - the row at 30 points in ``signoff run``; the V(iin) above VDD case in tests/test_benches.py.
     - see signoff/pending
   * - DR3
     - A constant alpha gives the quad's even-part residual with the wrong sign.
     - high
     - alpha fitted as a quadratic in dT; two-temperature check with an even-part case.
     - the two-temperature check (device characterisation, not built yet).
     - not built
   * - DR4
     - 200 um² a bottom device at gm/ID near 10 gives 3 sigma of 2.5 % against 2 %.
     - high
     - Mismatch held at -40 °C with a factor of 1.22 on sigma; the first cut uses gm/ID near 5 (doc/first_cut.md).
     - the 40-instance mismatch deck at ``tt_mm`` -40 °C 5.5 V against Pelgrom in tests/test_kit_cases.py; the mismatch row in ``signoff run``.
     - see signoff/pending
   * - DR5
     - The NMOS extremes of the kit are ``fs`` and ``sf``, not ``ss`` and ``ff``.
     - medium
     - Every row at all five corners; the first cut is sized at ``fs`` -40 °C.
     - every row at five corners in ``signoff run``; doc/first_cut.md.
     - see signoff/pending
   * - DR6
     - An own mismatch deck on ``tt`` draws no mismatch, so any size passes.
     - medium
     - Own mismatch decks load ``tt_mm``; a deck whose samples all agree fails.
     - the plain ``tt`` case in tests/test_kit_cases.py must be refused.
     - see signoff/pending
   * - DR7
     - The trip resistance follows ``res_high_po``, which moves past ±15 % at the passive corners.
     - medium (stretch row)
     - R_nominal from the kit model at ``tt`` 27 °C, bisection from ±40 %, compensated reference as the row's study.
     - the readpath bench (not built yet).
     - not built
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
     - the model's least Rout against ngspice on the substrate-body case (mirror model, not built yet).
     - not built
   * - DR10
     - A 10 °C gradient at 125 °C asks the tables for 140 °C.
     - low
     - Tables from -60 °C to 150 °C; a request outside the grid is an error.
     - a table request at 155 °C must fail (device tables, not built yet).
     - not built
   * - DR11
     - The plain mirror's scaling ratio is undefined in directions 1 and 5.
     - low
     - Ratio 10 ± 1.5 in directions 2 to 4 and 6 to 8; directions 1 and 5 under a tenth of the worst.
     - the scaling table of the gradient study (not built yet).
     - not built
   * - DR12
     - The quad drawn upside down against Table II swaps the diagonal cases.
     - low
     - 1 and 2 in the upper row, 2' and 1' below.
     - the placement test in tests/test_layout.py; the Table II study later.
     - placement test passes; study not built
   * - DR13
     - The systematic-error proof could not see a factor of 2 at small figures.
     - low
     - Each prediction is compared where its figure is large, with a relative tolerance.
     - the proof table of the model report (not built yet).
     - not built
   * - DR14
     - The printed equation (1) does not cancel under a uniform temperature.
     - low
     - The project derives the network itself and compares term by term.
     - doc/model.md and the uniform-dT case of the nodal solve (not built yet).
     - not built
   * - DR15
     - A dummy at ``vss`` inside an isolated p-well would be forward biased.
     - medium
     - A dummy in an isolated p-well ties to that p-well's source net.
     - LVS of the drawn dummies and the dc bench on the extracted netlist, in ``signoff run``.
     - LVS passes with the dummies on ``bias`` and ``mid``; dc bench not built
   * - DR16
     - ``[[rebuilt]]`` on the design file cannot hold unless the sizing runs again.
     - low
     - The sizing is deterministic, and a test compares its result with the committed design.
     - that test (sizing, not built yet).
     - not built
