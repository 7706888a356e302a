# Saltiq real-number model: description (not built yet)

The model (model/saltiq_model.sv, not written yet) is a real-number SystemVerilog description of
the converter that takes its figures from block runs at the same corner, runs the same
trim_ctrl RTL, and gives the SNDR row (model.sndr_db, 4096 coherent samples, 1951 cycles of
119.08 MHz at 250 MS/s) and, at typical, the model-against-transistor row (model.trim_agree_lsb).
Nothing of it exists yet; both rows stand on signoff/pending.

## Equations it will read like

- Hold node, in track: first-order track of VIN with the measured time constant tau,
  dVH/dt = (VIN - VH) / tau.
- At the sampling edge: VH_hold = VH + a + b VIN + h2 u^2 + h3 u^3, u = (VIN - 0.60 V) / 0.12 V,
  where a and b are the measured pedestal and its slope, and h2 and h3 are the held-sample
  harmonic amplitudes measured by the th_boot bench with a coherent full-scale 119.08 MHz sine
  (th_boot.hd2_dbc, th_boot.hd3_dbc at the same corner: h2 = 0.12 V x 10^(HD2/20) x 2,
  h3 = 0.12 V x 10^(HD3/20) x 4, the amplitudes that reproduce those harmonics of a full-scale
  sine). A linear sampler alone makes no harmonic, so without h2 and h3 the SNDR row could not
  see sampler distortion (second review, case 3).
- Unit k's input: VH through the mux pole (Ron x C_in from the unit's block run).
- Unit k's threshold: VM0(k) + offset(k, range) - sum over set FINE bits of step(k, range, bit),
  from the trim bench's per-code thresholds at the corner.
- A decision is right when the unit's overdrive has lasted its measured delay, where the delay is
  the delay bench's time from the input step's 50% point on VH to T_k at the DFF's D pin (not from
  the sampling edge), so that an input that crosses a threshold just before sampling is judged
  with the whole resolve time still to run before the register edge (second review, case 1).
- Noise: comparator .noise plus kT/C, a fixed-seed estimate, stated as such.
