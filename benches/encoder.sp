* encoder bench - encoder + outdrv on the digital supply: codes 0..15, two lone bubbles,
* full-scale jumps; wrong output codes and the worst CLK-to-B delay.
* Stimulus: CLK 250 MHz from a 50 ps PULSE through a kit buf_4 (real edges, the clock net's
* load is the 19 DFFs); T1..T15 from PWL complements through kit inverters, changing at CLK
* falling edges; RST_N low for the first cycle through a kit buffer. Each D drives 50 fF (MIM).
* Code j (j = 0..22) is on T from 4 + 4j ns, taken at the CLK rising edge Ej (~6 + 4j ns),
* on B before E(j+1), on D after E(j+1).
* Sequence: 0..15; T1..T5 with T7 (a lone bubble either way: the majority gives 6, 1 LSB from
* 5 or 7); 15; 12 with a lone 0 on T4 (12); 0; 15; 0; 3 with a lone 1 on T9 (3).
* Figures, printed as errors and tcq_b_ns (encoder.errors, encoder.tcq_b_ns):
* errors = wrong codes on D, plus wrong codes on B just before the next edge;
* tcq_b_ns = worst, over all edges, from CLK at the encoder's pin to the last B bit settling
* through vddd/2 (10 ps grid).

VDDD VDDD 0 {vddd}

* --- clock: source -> kit buffer
VCLK CLKS 0 PULSE(0 {vddd} 2n 50p 50p 1.95n 4n)
XCKB CLK CLKS VDDD 0 sg13g2_buf_4
* --- reset: low until 4.9 ns (between the first two rising edges)
VRST RSTS 0 PWL(0 0 4.9n 0 4.95n {vddd})
XRSB RST_N RSTS VDDD 0 sg13g2_buf_1

* --- thermometer inputs: complements through kit inverters
VTN1 TN1 0 PWL(0 {vddd} 8n {vddd} 8.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd} 92n {vddd} 92.05n 0)
VTN2 TN2 0 PWL(0 {vddd} 12n {vddd} 12.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd} 92n {vddd} 92.05n 0)
VTN3 TN3 0 PWL(0 {vddd} 16n {vddd} 16.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd} 92n {vddd} 92.05n 0)
VTN4 TN4 0 PWL(0 {vddd} 20n {vddd} 20.05n 0 76n 0 76.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN5 TN5 0 PWL(0 {vddd} 24n {vddd} 24.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN6 TN6 0 PWL(0 {vddd} 28n {vddd} 28.05n 0 68n 0 68.05n {vddd} 72n {vddd} 72.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN7 TN7 0 PWL(0 {vddd} 32n {vddd} 32.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN8 TN8 0 PWL(0 {vddd} 36n {vddd} 36.05n 0 68n 0 68.05n {vddd} 72n {vddd} 72.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN9 TN9 0 PWL(0 {vddd} 40n {vddd} 40.05n 0 68n 0 68.05n {vddd} 72n {vddd} 72.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd} 92n {vddd} 92.05n 0)
VTN10 TN10 0 PWL(0 {vddd} 44n {vddd} 44.05n 0 68n 0 68.05n {vddd} 72n {vddd} 72.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN11 TN11 0 PWL(0 {vddd} 48n {vddd} 48.05n 0 68n 0 68.05n {vddd} 72n {vddd} 72.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN12 TN12 0 PWL(0 {vddd} 52n {vddd} 52.05n 0 68n 0 68.05n {vddd} 72n {vddd} 72.05n 0 80n 0 80.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN13 TN13 0 PWL(0 {vddd} 56n {vddd} 56.05n 0 68n 0 68.05n {vddd} 72n {vddd} 72.05n 0 76n 0 76.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN14 TN14 0 PWL(0 {vddd} 60n {vddd} 60.05n 0 68n 0 68.05n {vddd} 72n {vddd} 72.05n 0 76n 0 76.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
VTN15 TN15 0 PWL(0 {vddd} 64n {vddd} 64.05n 0 68n 0 68.05n {vddd} 72n {vddd} 72.05n 0 76n 0 76.05n {vddd} 84n {vddd} 84.05n 0 88n 0 88.05n {vddd})
XTI1 T1 TN1 VDDD 0 sg13g2_inv_1
XTI2 T2 TN2 VDDD 0 sg13g2_inv_1
XTI3 T3 TN3 VDDD 0 sg13g2_inv_1
XTI4 T4 TN4 VDDD 0 sg13g2_inv_1
XTI5 T5 TN5 VDDD 0 sg13g2_inv_1
XTI6 T6 TN6 VDDD 0 sg13g2_inv_1
XTI7 T7 TN7 VDDD 0 sg13g2_inv_1
XTI8 T8 TN8 VDDD 0 sg13g2_inv_1
XTI9 T9 TN9 VDDD 0 sg13g2_inv_1
XTI10 T10 TN10 VDDD 0 sg13g2_inv_1
XTI11 T11 TN11 VDDD 0 sg13g2_inv_1
XTI12 T12 TN12 VDDD 0 sg13g2_inv_1
XTI13 T13 TN13 VDDD 0 sg13g2_inv_1
XTI14 T14 TN14 VDDD 0 sg13g2_inv_1
XTI15 T15 TN15 VDDD 0 sg13g2_inv_1

* --- device under test
XENC T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLK RST_N
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 B0 B1 B2 B3 VDDD 0 encoder
XOUT B0 B1 B2 B3 CLK RST_N D0 D1 D2 D3 VDDD 0 outdrv
* the controller's load on Q1..Q15: one kit buffer input each
XQL1 QL1 Q1 VDDD 0 sg13g2_buf_1
XQL2 QL2 Q2 VDDD 0 sg13g2_buf_1
XQL3 QL3 Q3 VDDD 0 sg13g2_buf_1
XQL4 QL4 Q4 VDDD 0 sg13g2_buf_1
XQL5 QL5 Q5 VDDD 0 sg13g2_buf_1
XQL6 QL6 Q6 VDDD 0 sg13g2_buf_1
XQL7 QL7 Q7 VDDD 0 sg13g2_buf_1
XQL8 QL8 Q8 VDDD 0 sg13g2_buf_1
XQL9 QL9 Q9 VDDD 0 sg13g2_buf_1
XQL10 QL10 Q10 VDDD 0 sg13g2_buf_1
XQL11 QL11 Q11 VDDD 0 sg13g2_buf_1
XQL12 QL12 Q12 VDDD 0 sg13g2_buf_1
XQL13 QL13 Q13 VDDD 0 sg13g2_buf_1
XQL14 QL14 Q14 VDDD 0 sg13g2_buf_1
XQL15 QL15 Q15 VDDD 0 sg13g2_buf_1
* 50 fF on each output: MIM 5.77 um x 5.77 um at 1.5 fF/um2
XCD0 D0 0 cap_cmim w=5.77u l=5.77u
XCD1 D1 0 cap_cmim w=5.77u l=5.77u
XCD2 D2 0 cap_cmim w=5.77u l=5.77u
XCD3 D3 0 cap_cmim w=5.77u l=5.77u

.save v(VDDD) v(CLK) v(B0) v(B1) v(B2) v(B3) v(D0) v(D1) v(D2) v(D3)

.control
echo source: schematic
tran 10p 104n
linearize v(VDDD) v(CLK) v(B0) v(B1) v(B2) v(B3) v(D0) v(D1) v(D2) v(D3)
let dt = time[1] - time[0]
let vth = v(VDDD)[10] / 2
compose expd values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 6 15 12 0 15 0 3
let ncode = length(expd)
let errs = 0
let tworst = 0
let j = 0
while j < ncode
  * Ej: the first point above vth of CLK at the encoder's pin after the source's edge at
  * 6 + 4j ns (the edge at 2 ns is in reset); the kit buffer adds well under 1 ns
  let ia = floor((6n + 4n * j) / dt)
  let cw = v(CLK)[ia,ia + floor(1n / dt)] gt vth
  let ie = ia + vecmin(vector(length(cw)) + 1e9 * (1 - cw))
  let in = ie + floor(3.9n / dt)
  * B just before the next edge
  let bcode = (v(B3)[in] gt vth) * 8 + (v(B2)[in] gt vth) * 4 + (v(B1)[in] gt vth) * 2 + (v(B0)[in] gt vth)
  * D just before the edge after that
  let idd = in + floor(4n / dt)
  let dcode = (v(D3)[idd] gt vth) * 8 + (v(D2)[idd] gt vth) * 4 + (v(D1)[idd] gt vth) * 2 + (v(D0)[idd] gt vth)
  if bcode ne expd[j]
    let errs = errs + 1
    let ej = expd[j]
    echo B wrong at code $&j: $&bcode, expected $&ej
  end
  if dcode ne expd[j]
    let errs = errs + 1
    let ej = expd[j]
    echo D wrong at code $&j: $&dcode, expected $&ej
  end
  * last index in (Ej, Ej + 3.9 ns] where any B bit is on the other side of vth than at the end
  let last = 0
  let k = 0
  while k < 4
    let w = v(B0)[ie,in]
    if k eq 1
      let w = v(B1)[ie,in]
    end
    if k eq 2
      let w = v(B2)[ie,in]
    end
    if k eq 3
      let w = v(B3)[ie,in]
    end
    let nw = length(w)
    let fin = w[nw - 1] gt vth
    let bad = (w gt vth) ne fin
    let idx = vector(nw)
    let lastk = vecmax(bad * idx)
    if lastk gt last
      let last = lastk
    end
    let k = k + 1
  end
  let tq = (last + 1) * dt
  if tq gt tworst
    let tworst = tq
  end
  let j = j + 1
end
let tcq_ns = tworst * 1e9
echo errors = $&errs
echo tcq_b_ns = $&tcq_ns
.endc
.end
