# Releases

NISOT is built in four stages, and one release is cut when all four stand. No version has been cut yet, because signoff/pending still holds the parts of the later stages.

| stage | contains | state |
|---|---|---|
| 1 | the NMOS quad `cascode_quad` and the plain mirror `cascode_plain`, the tool (device tables, alpha and its two-temperature check, the mirror model, the sizing and its proof, the gradient bench and study), and the OTP read path `otp_read` on the schematic | ended |
| 2 | the PMOS variant `cascode_quad_pmos` and its plain mirror `cascode_plain_pmos`, sized by `nisot size` with the polarity from the design file | under construction |
| 3 | the laid-out read path, its rows after extraction and its trip under a 10 °C gradient | not started |
| 4 | a second fuse-sense topology sized by the same tool | not started |

## Stage 1

Stage 1 ended with `signoff run signoff/nisot.toml --release` on commit 0224bf9, which printed SIGNOFF PASS (spec 7 of 7, faults 9 of 9), followed by `make readcheck` (PASS over the 166 read path points). The run's figures are those of doc/datasheet.md.

What the stage contains:
- `cascode_quad`: sized by `nisot size` (halves of 10/10 um, cascodes of 50/2 um in isolated p-wells over one deep n-well), laid out by the Magic Tcl that `nisot views` writes, clean in the kit's DRC and in LVS, and every binding row of the specification met after extraction at all 30 points, the gradient row included. The area stretch row reads 2007.5 um^2 against 2500 um^2.
- `cascode_plain`: the paper's plain mirror from the same design file, clean in DRC and LVS, held against the quad in doc/gradient_study.md.
- `otp_read`: the read path on the schematic, with the stretch rows `trip_resistance` (-8.49 % to +9.19 %), `trip_mismatch` (3 sigma within -1.79 % to +2.87 %) and `trip_bias` (-11.67 % to +13.02 %) met, the bias window of 17.17 uA to 24.12 uA (doc/data/bias_tolerance.json) and the least precharge time of 60 ns to 72 ns between bits of 0.5 and 2 R_nominal at four crossings of the corners at 3.0 V (doc/data/precharge.json).
- The nine planted faults of signoff/nisot.toml, each caught.

Rows of signoff/pending that stand at the end of stage 1:

| row | reason |
|---|---|
| `own:gradient_study:quad_axial` | the quad's paper cases 3 and 7 take opposite signs where the study's pattern asks for one. Analysis and three recorded attempts are in doc/quad_axial.md. The best figure, +3.14e-7 % and +2.00e-7 % with a centre-fed bias, was not kept, because it moved the mismatch figure from -1.151104 % to -1.151117 %. |
| `nisot_pmos:*` | stage 2 is not built yet |
| `own:otp_read_layout` | stage 3 is not built yet |
| `own:fuse_sense` | stage 4 is not built yet |
