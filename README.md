# cold-trim

cold-trim is a BJT smart temperature sensor macro for IHP SG13G2. Two equal npn13G2 diodes biased 1:5 give
ΔVBE, a chopped loop turns it into Iptat = ΔVBE/R1, a second loop turns a third diode's VBE into Ibe = VBE/R2,
and a first-order current-mode sigma-delta balances the two, so the bitstream mean is
μ = αΔVBE/(VBE + αΔVBE) with α = R2/R1 = 15. The macro runs from 3.0 to 3.6 V, wakes for each reading, and
returns its bitstream to the 1.2 V logic, where ct_control sequences the conversion and counts the ones. It is
trimmed once, from the tester's ΔVBE reading, by a 6-bit rppd ladder of 0.203 C per code.

```
          chop, swap ──────────┬──────────────────────┐
                               v                      v
 en ──> startup ──> ptat_core (QA QB, R1a R1b, 1:5 mirror, swap) <── chop_amp
                      │ Iptat copies (pg)    │ da db ──> test_mux ──> dvbe_p dvbe_n
                      v                      │
 trim[5:0] ──> trim_ladder ── vbe_conv (Q3, R2) ── Ibe copy (nb, NMOS sink)
                                             │
                      ┌── steering <── q, qb ┤
                      v                      │
                  integrator (cap_cmim) ──> comparator (StrongARM, SR latch) ──> level_down ──> bs (1.2 V)
 en chop swap rst_int clk test_en trim ──> level_up (1.2 V to avdd) ──> every control line
```

## Results

RESULTS_TABLE

Every figure above comes from the schematic (no block is drawn yet) and names the `signoff run` that made it.
The rows that are not met, and every part not built yet, are listed in `signoff/pending`.

## Running

One typical conversion of the whole macro, which prints its reading (`error_c`, `mu`, `n1`, the residue and
the integrator's excursion):

```
make convert
```

The tests, as CI runs them (pytest, then `signoff run` on each configuration in `signoff/`):

```
make test
```

The project needs the sign-off command `signoff` (installed on this machine under /opt/signoff), ngspice 45
with its d_cosim code model and Icarus Verilog 13 with libvvp, Python 3.11 with pytest, and the IHP SG13G2 kit
under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; `cold_trim.spice` is the top level |
| rtl/ | `ct_control.sv`, the conversion control and counter |
| benches/ | ngspice decks, their post scripts, and the d_cosim wrapper of ct_control |
| coldtrim/ | reading, conversion fit (`make fit`), chop-offset arithmetic |
| tests/ | pytest tests; `tests/faults/` holds the planted faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table, design failure notes, CPU times |
