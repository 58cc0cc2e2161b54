// Sentank oscillator behavioural model

`include "disciplines.vams"
`include "constants.vams"

module sentank_osc(tail0, tail1, tail2, tail3, cap0, cap1, cap2, cap3, bead, freq, amp);
  input tail0, tail1, tail2, tail3, cap0, cap1, cap2, cap3, bead;
  output freq, amp;
  electrical tail0, tail1, tail2, tail3, cap0, cap1, cap2, cap3, bead, freq, amp;

  // Defaults are the model bench's fit at the typical corner. The tank at
  // capacitor code 0 and tail code 1000 comes from the core in oscillation.
  parameter real c0 = 1124.8e-15 from (0:inf);
  parameter real g0 = 2.5379e-3 from (0:inf);

  // each bank bit, on less off, from the bank alone and the layout factor
  parameter real dc0 = 42.05e-15;
  parameter real dc1 = 84.11e-15;
  parameter real dc2 = 168.2e-15;
  parameter real dc3 = 336.4e-15;
  parameter real dg0 = 23.96e-6;
  parameter real dg1 = 47.91e-6;
  parameter real dg2 = 95.82e-6;
  parameter real dg3 = 191.65e-6;

  // coil, tail unit and limits
  parameter real l = 1.49428e-9 from (0:inf);
  parameter real iunit = 188.15e-6 from (0:inf);
  parameter real base = 10 from [0:inf);
  parameter real amax = 2.4 from (0:inf);
  parameter real vlogic = 0.6 from (0:inf);

  real code, c, g, i, a;

  analog begin
    code = (V(tail0) > vlogic) + 2 * (V(tail1) > vlogic) + 4 * (V(tail2) > vlogic) + 8 * (V(tail3) > vlogic);

    c = c0 + dc0 * (V(cap0) > vlogic) + dc1 * (V(cap1) > vlogic) + dc2 * (V(cap2) > vlogic) + dc3 * (V(cap3) > vlogic);
    g = g0 + dg0 * (V(cap0) > vlogic) + dg1 * (V(cap1) > vlogic) + dg2 * (V(cap2) > vlogic) + dg3 * (V(cap3) > vlogic);
    i = iunit * (base + code);
    a = min(2 * i / (`M_PI * g), amax);

    // frequency in GHz and differential peak amplitude in V
    V(freq) <+ 1e-9 / (2 * `M_PI * sqrt(l * (1 + V(bead)) * c));
    V(amp) <+ a;
  end
endmodule
