# calc/ -- loop arithmetic and sizing for the three sentry-ring rivals

Pure Tcl 8.6, no simulator.

| file | what |
|---|---|
| `pll.tcl` | `package provide pll 1.0`: complex helpers (`pll::c::*`), root finders, loop procs (below) |
| `sizing_lib.tcl` | `sizing::inputs` (the one design-choice dict), `sizing::kit` (SKY130 figures read from `/opt/pdk/sky130A`, with file:line), `sizing::all` -> dict `A|B|C` -> figures incl. `area_mm2` |
| `sizing.tcl` | `tclsh calc/sizing.tcl ?out.md?` writes `reports/sizing.md`; every number in it is computed |

Thesis = `docs/refs/000_60f8d9d665645b71.txt` (Kong/Razavi). Units: SI; KVCO in Hz/V (x 2 pi inside),
KPD in V/rad, angles in degrees. Tests: `tclsh tests/run.tcl tests/test_2_calc.tcl`.

## Procs (each returns a dict)

| proc | keys |
|---|---|
| `pll::type1 kpd kvco n w0` | `wn fn zeta f_bw f_bw_formula f_ugb f_nvco pm peaking_db` |
| `pll::type2 icp kvco n r1 c1 ?c2? ?x?` | same + `f_zero f_p3` (C2 third pole included in every numerical figure); `x` below |
| `pll::_Gx x G f`, `pll::_Px x P f`, `pll::vco_factor x f` | extra loop terms `x = {vco_pole fp vco_frac a td t}` multiplied into any loop gain (below) |
| `pll::rel25 wn` | `f_bw f_ugb f_nvco` (2.5/2.1/1.55 x wn) and `*_exact` at zeta = 1 |
| `pll::mssf c1 c2 fref f` | `re im h mag mag_db phase_deg f3db phase_at_f3db_deg` (eq. 3.2) |
| `pll::mssf_loop kpd kvco n c1 c2 fref ?tau?` | numerical `f_bw f_ugb f_nvco pm`, `f_ugb_eq36 pm_eq36 alpha`, closed forms `f_bw_cf f_nvco_cf`, `tau_eq` |
| `pll::sampled_loop kpd kvco n c1 c2 fref ?tau? ?what? ?x?` | the same loop (`c2 = 0` for rival B, no charge-sharing pole); `x` adds the VCO pole |
| `pll::mssf_closed_form alpha fref`, `pll::delay_loop alpha fref` | section 3.1.5 closed forms; the loop K/(N j w) e^{-j pi f T} they approximate, solved numerically |
| `pll::kpd_mssf vdd tau tref v1` | `dphi dphi_deg kpd v1_eq33` (eqs. 3.3-3.5) |
| `pll::capture n fref` | `f_lo f_hi` (eq. 3.8: 2/3 .. 2 x N fREF) |
| `pll::ktc_noise c2 fref n kpd ?temp?` | `sv s_phi s_phi_db l_dbc thesis_form_db` (MSSF, loop A) |
| `pll::ktc_noise_single c fref n kpd ?temp?` | same for the single hold capacitor (loop B) |
| `pll::cp_noise icp vov ton fref n ?gamma? ?temp?` | CP current noise `si` (A^2/Hz) and in-band `s_phi` |
| `pll::r1_noise icp kvco n r1 c1 c2 f ?temp?` | output S_phi (rad^2/Hz) from R1 at offset f (`pll::r1_noise_x x ...`: with the extra terms) |
| `pll::lock_sim cfg` | `t_lock` after a reference frequency step (linear time-domain model) |

Definitions (thesis 2.2.3, `docs/refs/000_60f8d9d665645b71.txt:389-395`): G = loop transmission,
H = G/(1+G) (input->output normalised to N). **f_bw**: |H| falls through 1/sqrt2. **f_ugb**: |G| = 1.
**f_nvco**: |1 - H| = |1/(1+G)| (the VCO-noise high-pass) rises through 1/sqrt2, i.e. its -3 dB corner
relative to its high-frequency value 1. **pm** = 180 deg + angle G at f_ugb, with the phase
unwrapped analytically (the ZOH delay drives it past -180 deg). Root finding: 40 points/decade log
sweep from 1 kHz to 10 GHz, first crossing in the stated direction, then 60 bisections in log f.

## kT/C noise of the sampling filter

Thesis: "S_out,MSSF ~ [kT/(2C2)] fREF^-1 N^2 KPD^2, where the factor of 2 accounts for the fact that
C2 appears in parallel with C1 (>> C2) for about half of the input period. With C2 = 1 pF and KPD =
2.2 V/rad, we have S_out,MSSF = -126 dBc/Hz" (`docs/refs/000_60f8d9d665645b71.txt:1216-1231`).

Re-derivation. When S2 opens, C2 keeps a sample of the switch's thermal noise of variance
sigma^2 = kT/C2 (C2 || C1 at the sampling instant is ~C1, but the charge frozen on C2 alone has
variance kT/C2). C2 holds it for about T/2; during the other half S2 is closed and C2 hangs on
C1 >> C2, where the noise is only kT/(C1+C2) ~ 0. The Vcont noise is therefore a train of
rectangular pulses of width T/2, one per period, with independent amplitudes of variance sigma^2.
Such a process has the two-sided low-frequency PSD sigma^2 (T/2)^2 / T = sigma^2 T/4, i.e. the
one-sided PSD

    S_v(f) = 2 sigma^2 T/4 = kT / (2 C2) * 1/fREF        [V^2/Hz, one-sided]

which is the thesis's expression (its "factor of 2" is exactly the half duty). In band the loop
forces the VCO to follow a reference-phase error v/KPD, so the output phase density is

    S_phi,out = S_v * N^2 / KPD^2                        [rad^2/Hz, one-sided]

KPD **divides**: a larger detector gain makes a given Vcont noise a smaller phase error. The
thesis prints N^2 KPD^2; with its own numbers that form gives -111.4 dB, not -126, while the
divided form gives -125.1 dB (T = 300 K; `pll::ktc_noise 1e-12 20e6 120 2.2`), so the text's
number was evidently computed with KPD dividing.

**S_phi or L(f)?** The expression is a one-sided phase PSD S_phi (rad^2/Hz), because S_v above is
one-sided. L(f) = S_phi/2 for small phase deviations is 3 dB lower: -128.1 dBc/Hz. The thesis's
-126 "dBc/Hz" is within 0.9 dB of S_phi and 2.1 dB from L, so it is S_phi labelled dBc/Hz; when
it is compared with the XOR's in-band L(f) of -129 dBc/Hz (`:1210-1212`), the kT/C term is really
3 dB smaller than stated (-128.1 vs -129.4). `pll::ktc_noise` returns both (`s_phi_db`, `l_dbc`);
the jitter budget integrates the one-sided S_phi (sigma_phi^2 = integral of S_phi df).

Loop B (single switch + one capacitor C): C carries its held sample for the hold half and, in the
tracking half, the R_on C noise (again kT/C) directly at Vcont: a full-duty ZOH, one-sided
S_v = 2 kT/(C fREF), i.e. 6 dB above the MSSF formula for the same capacitance
(`pll::ktc_noise_single`). In the sizing both are injected at Vcont and carried to the output by
KVCO/(j w)/(1+G), which reduces to N^2/KPD^2 in band.

Other terms for the jitter budget: CP current noise, each of the UP and DN sources
4kT gamma gm (gm = 2 ICP/Vov) for the duty t_on fREF of the PFD reset pulse, referred by
(2 pi/ICP)^2 N^2 in band (`pll::cp_noise`); R1 noise 4kTR1 in series with R1, reaching Vcont through
the divider Z_C2/(Z_C2 + R1 + Z_C1) (`pll::r1_noise`).

## Type-I example (thesis 3.1, `docs/refs/000_60f8d9d665645b71.txt:433-438`)

(RC)^-1 = 2 pi 40 MHz, KVCO = 1500 MHz/V, N = 120, KPD = VDD/pi with VDD = 1 V (the thesis's
1-V design, `:765-767`), eq. 2.1 (`:197-242`):

| figure | value |
|---|---|
| omega_n | 7.93e7 rad/s (f_n = 12.6 MHz) |
| zeta | 1.585 |
| f_bw (numerical, = second-order formula) | 4.41 MHz |
| f_ugb / f_nvco / PM | 3.96 MHz / 3.62 MHz / 84.3 deg |
| thesis | 5.6 MHz |

Our f_bw is 21 % below the thesis's 5.6 MHz. The loop is overdamped (zeta = 1.59), so its
bandwidth is set by the slow real pole and grows as zeta falls toward 1. Two readings reproduce 5.6 MHz:
(i) taking omega_0 = 40e6 rad/s (the 2 pi dropped) gives f_bw = 5.56 MHz; (ii) KPD = 0.394 V/rad
(i.e. VDD ~ 1.24 V) gives exactly 5.6 MHz. The thesis quotes 5.6 MHz from a transient (Fig. 3.1)
rather than an |H| plot, so its figure may also be a settling-based estimate. We keep the stated
definitions; the test prints all figures and checks 4.41 MHz against the formula, and checks that the 5.6 MHz difference is
explained by reading (i) to within 2 %.

## MSSF figures

- Eq. 3.2 with C1 = 16 pF, C2 = 1 pF, fREF = 20 MHz: at 7.4 MHz |H| = -2.14 dB, phase -74.9 deg
  (thesis: "3-dB bandwidth of 7.4 MHz, at which the phase shift reaches -75 deg", `:651-656`). The
  phase agrees; the equation's own -3 dB point is 8.69 MHz (phase -87.9 deg there). The thesis's
  7.4 MHz comes from its plotted simulation, which it says agrees with eq. 3.2 only "good", so we treat
  7.4 MHz as a 17 % approximate figure.
- f_UGB = fREF/4 -> eq. 3.6 PM = 45 deg exactly; with the sinc and the C2/C1 pole (C1 = 16 C2) the
  numerical PM is 43.8 deg at f_UGB = 4.56 MHz.
- Closed forms (`:969-1013`), alpha = 2 pi f_UGB/fREF: at alpha = pi/2, pi: f_bw = 0.549, 0.714 fREF
  (thesis 0.55..0.71) and f_nvco = 0.158, 0.256 fREF (thesis 0.16..0.26). Solving the same loop
  K/(N j w) e^{-j pi f T} numerically: f_nvco 0.158, 0.256 fREF (agree within 0.2 %); f_bw 0.588,
  0.825 fREF -- the closed form truncates sin x to x - x^3/6, which at alpha = pi (PM = 0, infinite
  peaking) underestimates by 14 %.

## Tracking-capacitor retention (sizing, loops A and B)

Eqs. 3.3-3.5 assume C1 settles each cycle (tau = 1.8 ns << T = 50 ns). At N = 48 the loop gain has to be
lowered, which pushes tau = R_on C1 up to ~10 ns; then C1 keeps a fraction a = exp(-T/(2 tau)) of its
previous value each period. This first-order recursion y_k = a y_{k-1} + (1-a) x_k is modelled as a
pole with tau_eq = T a/(1 - a) (-> 2 tau for tau >> T, -> 0 for tau << T), multiplied into eq. 3.2.

## VCO control-path pole and the charge pump's sampling delay (issue 12)

The second VCO (vco_csr3 v2, blocks/vco_csr3/NOTES.md) tunes through pb (0.8 pF MIM, fast) and, through the
MPM/MND mirror, through nb, which carries a 5 pF MOS capacitor: a real pole near 10 MHz on the n-starver half of
KVCO. Every loop gain is multiplied by

    H_vco(f) = (1 - a) + a/(1 + j f/fp)        fp = vco_pole, a = vco_frac (sizing::inputs: 10 MHz, 0.5)

(`pll::vco_factor`; the same factor multiplies the Vcont-injected noise on its way to the output). The sizing
also prints the worst PM with a = 1 (`pm_sens_frac`).

Loop C: the PFD/CP delivers its charge as a pulse at the reference edge; the VCO phase it moves is seen at the
next edge. In the exact impulse-sampled loop (L(z) = sum_k G(s + j k wREF)) the integral path (C1: a frequency
step held from the edge on) adds no phase at all, while the proportional path (R1: a phase step completed
right after the edge, observed one period later, 1/(z-1) instead of 1/s) is late by w T/2. The continuous model
therefore carries exp(-j w td) with td = cp_td_frac x T = T/2 on the whole loop gain: conservative, since part of
the gain at crossover is the integral path. Gardner's stability limit (Gardner 1980, no C2),
wn^2 < wREF^2/(pi (R1 C1 wREF + pi)), is printed as a ratio per corner; the delayed PM is the stricter check.
The A/B loops need no extra delay: eq. 3.2's exp(-j pi f T) sinc(f T) already is the sampling.

Corners: KVCO is measured, not chosen. `sizing::inputs` `corners` holds, per measured VCO corner, KVCO at the
band that holds 960 MHz, the locked Vcont, VDD (which set KPD of A/B by eq. 3.5) and the CP's current relative to
tt (blocks/cp/NOTES.md). Every rival is evaluated at every corner; "worst" = lowest over them.

Searches. A/B: tau1 (S1 width; A also C2 from kT/C). C: ICP fixed (the CP block as built), C1 and C2 in integer
MIM units of the rcfilt array, for each pair the largest R1 of a log grid with PM >= pm_worst_min at every corner
and the spur estimate spur_margin_db inside the spec row (`sizing::search_cp`, with `sizing::pm_fast`: |G|
falls monotonically, so f_UGB by bisection). `sizing::pick` chooses: PM >= pm_worst_min at every corner (else
within pm_tol of the best), then bw_min*bw_margin at the slow corner (else within bw_tol of the widest), then the
lowest tie-break score (A: highest PM, B: spur, C: area). When a row is not reachable the report says so and gives
the KVCO that would reach it (`kvco_needed_*`, `kvco_allowed_sampled`).

## Sizing outcome (see reports/sizing.md for the numbers)

With vco_csr3 v2 (KVCO 62..277 MHz/V over the measured corners, a ratio of 4.5, and the 10 MHz pole):

- No rival reaches f_bw >= 2 MHz at the slow corners with PM >= 45 deg at the fast ones: the loop gain spreads
  with KVCO (type I: as KVCO x KPD(Vcont, VDD); type II: as KVCO x ICP). A and B cannot keep 45 deg at the fast
  corners at all (KPD does not fall below about VDD/pi, and a long tau1 adds the retention pole); C keeps 45 deg
  everywhere with a narrower loop (the T/2 delay caps the fast corner's f_UGB near 2 MHz). reports/sizing.md gives,
  per rival, the KVCO the slow corner would need and (A, B) the KVCO the fast corner would tolerate.
- B's single switch still fails the spur row at every stable tau (the trade-off the MSSF breaks, `:443-468`).

Release-1 outcome (first VCO, KVCO 175 MHz/V +- 20 % assumed, no VCO pole), kept for the record:

- At N = 48 and KVCO = 500 MHz/V the XOR loops have too much gain: KPD >= ~VDD/pi gives
  f_UGB = KPD KVCO/N > fREF/4. The sizing lowers KVCO per band for A and B (175 MHz/V -> 11 bands)
  instead of 4; alternatives are a reduced-gain fine-tune port, or the thesis's Vcont-dependent S1
  fingers (`:816-820`).
- B (no slave stage) passes bandwidth/PM but its Vcont follows the XOR for half of every period:
  the ripple fundamental is hundreds of mV and the reference spur estimate is above 0 dBc, which is
  the bandwidth/ripple trade-off the MSSF was invented to break (`:443-468`, `:499-515`).
- C with zeta = 1 and f_bw = 2.5 MHz (~Gardner's fREF/10) meets bandwidth only with ~2 % margin at the
  slow KVCO corner, and its narrow VCO-noise suppression gives ~5.2 ps (over the 5 ps limit) for a
  -95 dBc/Hz @ 1 MHz ring.

## Jitter budget (`budget.tcl`, issue 12 item 3)

`tclsh calc/budget.tcl ?out.md?` (`make jitter-budget`) writes `reports/jitter_budget.md`: per rival, the rms TIE
predicted from the MEASURED free-running VCO phase noise through the sized loop, beside the loop bench's trnoise
TIE, at two VCO widths. Data: `tclsh benches/phase/budget_runs.tcl setup|free|free0|kvco|loops` (a frozen copy of
the design in build/budget/tree; about an hour of ngspice at two processes).

    TIE^2 = (2 pi f0)^-2 * integral S_phi,out(f) W(f) df
    S_phi,out = S_vco |1-H|^2 + S_v,ktc (KVCO/f)^2 |1-H|^2   (A, B)
              + S_i,cp |Z|^2 (KVCO/f)^2 |1-H|^2 + R1 term    (C: pll::cp_noise, pll::r1_noise)
    W(f) = 1 - (sin x/x)^2 - 3 ((sin x - x cos x)/x^2)^2,  x = pi f Trec

W is the least-squares ideal clock's own window (phase and period fitted over the record): it replaces the
sizing's fixed 0.5 MHz lower limit. S_vco = A/f^2 + B/f^3 is fitted to the free-running bench's L(f) (1..50 MHz,
weighted least squares on the densities); A is cross-checked by the accumulated jitter (A = 2 f0^2 sigma(tau)^2/tau).

| proc | what |
|---|---|
| `budget::win_ls f trec` | W(f) above (x^4/45 below x = 0.01) |
| `budget::tie_of cmd f0 trec` | rms TIE (s) of a one-sided S_phi,out given as a command |
| `budget::tie_spread cmd trec` | 1-sigma relative spread of ONE record's TIE figure: sqrt(int S^2 / T)/(2 int S) |
| `budget::fit_pn pts flo fhi` | `a b` of A/f^2 + B/f^3 from {f L(dBc/Hz)} points |
| `budget::loops` | A/B/C as sized: loop gain G (pll::_Gs, pll::_G2) and the noise terms' parameters |
| `budget::terms lp rival {a b} f0 trec` | TIE per term (`vco`, `ktc` or `cp`, `r1`) and `total` |
| `budget::asbuilt_A` | loop A with the measured detector slope (benches/phase/pd.tcl) and KVCO |

Tests (closed forms, no simulation): `tclsh tests/run.tcl tests/test_10_budget.tcl`: white FM through a
first-order loop (sqrt(A pi/(2 fc))/(2 pi f0)), the LS window on a Wiener process (D T/15), a Vcont noise
through the same loop, the L(f) fit, and the loops' f_n,VCO against the sizing.
