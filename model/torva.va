`include "constants.vams"
`include "disciplines.vams"

module torva(VIN, GND, VOUT, SENSE, VREF, IBIAS, RANGE, TRIM0, TRIM1, TRIM2, TRIM3);
inout VIN, GND, VOUT, SENSE, VREF, IBIAS, RANGE, TRIM0, TRIM1, TRIM2, TRIM3;
electrical VIN, GND, VOUT, SENSE, VREF, IBIAS, RANGE, TRIM0, TRIM1, TRIM2, TRIM3;
electrical ota, gate, mirror;

// static pins
parameter real vlogic = 1.5 from (0:inf);
parameter real vsharp = 0.02 from (0:inf);

// supply at which the card was taken
parameter real vsupply = 1.8 from (0:inf);

// ota, one value a speed
parameter real gm_eco = 20u from (0:inf);
parameter real gm_fast = 80u from (0:inf);
parameter real imax_eco = 0.5u from (0:inf);
parameter real imax_fast = 2u from (0:inf);
parameter real gout_vin_eco = 0;
parameter real gout_vin_fast = 0;
parameter real gout_gnd_eco = 0.1u from (0:inf);
parameter real gout_gnd_fast = 0.3u from (0:inf);
parameter real cout_eco = 100f from (0:inf);
parameter real cout_fast = 100f from (0:inf);
parameter real tmirror_eco = 1n from (0:inf);
parameter real tmirror_fast = 1n from (0:inf);
parameter real vos_eco = 0;
parameter real vos_fast = 0;
parameter real ubal_eco = 0.6;
parameter real ubal_fast = 0.6;
parameter real vtop_eco = 1m from (0:inf);
parameter real vtop_fast = 1m from (0:inf);
parameter real swing_top_eco = 0.05;
parameter real swing_top_fast = 0.05;
parameter real swing_bottom_eco = 0.2;
parameter real swing_bottom_fast = 0.2;
parameter real rclamp = 10k from (0:inf);
parameter real vclamp = 10m from (0:inf);

// follower
parameter real shift_eco = 0.3;
parameter real shift_fast = 0.3;
parameter real follow_eco = 1 from (0:inf);
parameter real follow_fast = 1 from (0:inf);
parameter real uref_eco = 0.6;
parameter real uref_fast = 0.6;
parameter real gf_eco = 20u from (0:inf);
parameter real gf_fast = 80u from (0:inf);
parameter real ipull_eco = 1u from (0:inf);
parameter real ipull_fast = 4u from (0:inf);
parameter real vdrop_eco = 30m from (0:inf);
parameter real vdrop_fast = 30m from (0:inf);
parameter real cgate = 0.1p from [0:inf);

// pass device, ekv with source and bulk on vin
parameter real ispec = 1m from (0:inf);
parameter real vth = 0.4;
parameter real slope = 1.3 from (0:inf);
parameter real lambda = 0.1 from [0:inf);
parameter real cgs = 1p from [0:inf);
parameter real cgd = 0.5p from [0:inf);

// output sink
parameter real isink_eco = 20u from [0:inf);
parameter real isink_fast = 20u from [0:inf);
parameter real utrip_eco = 0.1;
parameter real utrip_fast = 0.1;
parameter real wtrip_eco = 10m from (0:inf);
parameter real wtrip_fast = 10m from (0:inf);
parameter real vsink = 0.1 from (0:inf);

// divider and sense resistor
parameter real rdivider = 1M from (0:inf);
parameter real rsense = 30k from (0:inf);
parameter real total_units = 250 from (0:inf);
parameter real tap_base = 208 from (0:inf);
parameter real ratio_error = 0 from (-1:1);

// supply and bias pin
parameter real iq_eco = 4u from [0:inf);
parameter real iq_fast = 20u from [0:inf);
parameter real rbias = 1M from (0:inf);

// bias clamp, its release and width as shares of the nominal bias current
parameter real ibias_nominal = 0.5u from (0:inf);
parameter real release_share = 0.5 from (0:1);
parameter real hold_width = 0.05 from (0:inf);
parameter real rhold = 10k from (0:inf);

real fast, code, ratio, vd, u, drive, target, vsg, vsd, forward, reverse, ut;
real gm, imax, gout_vin, gout_gnd, cout, tmirror, vos, ubal, vtop, swing_top, swing_bottom;
real shift, follow, uref, gf, ipull, vdrop, isink, utrip, wtrip, iq, biased;

analog function real level;
  input v, threshold, sharp;
  real v, threshold, sharp;
  level = 0.5 * (1 + tanh((v - threshold) / sharp));
endfunction

analog function real blend;
  input eco, fast, share;
  real eco, fast, share;
  blend = eco + share * (fast - eco);
endfunction

analog function real softplus;
  input x, width;
  real x, width;
  if (x > 0)
    softplus = x + width * ln(1 + exp(-x / width));
  else
    softplus = width * ln(1 + exp(x / width));
endfunction

analog begin
  ut = $vt;

  // range and trim pins
  fast = level(V(RANGE, GND), vlogic / 2, vsharp);
  code = level(V(TRIM0, GND), vlogic / 2, vsharp)
       + 2 * level(V(TRIM1, GND), vlogic / 2, vsharp)
       + 4 * level(V(TRIM2, GND), vlogic / 2, vsharp)
       + 8 * level(V(TRIM3, GND), vlogic / 2, vsharp);
  ratio = (1 + ratio_error) * (tap_base - code) / total_units;

  gm = blend(gm_eco, gm_fast, fast);
  imax = blend(imax_eco, imax_fast, fast);
  gout_vin = blend(gout_vin_eco, gout_vin_fast, fast);
  gout_gnd = blend(gout_gnd_eco, gout_gnd_fast, fast);
  cout = blend(cout_eco, cout_fast, fast);
  tmirror = blend(tmirror_eco, tmirror_fast, fast);
  vos = blend(vos_eco, vos_fast, fast);
  ubal = blend(ubal_eco, ubal_fast, fast);
  vtop = blend(vtop_eco, vtop_fast, fast);
  swing_top = blend(swing_top_eco, swing_top_fast, fast);
  swing_bottom = blend(swing_bottom_eco, swing_bottom_fast, fast);
  shift = blend(shift_eco, shift_fast, fast);
  follow = blend(follow_eco, follow_fast, fast);
  uref = blend(uref_eco, uref_fast, fast);
  gf = blend(gf_eco, gf_fast, fast);
  ipull = blend(ipull_eco, ipull_fast, fast);
  vdrop = blend(vdrop_eco, vdrop_fast, fast);
  isink = blend(isink_eco, isink_fast, fast);
  utrip = blend(utrip_eco, utrip_fast, fast);
  wtrip = blend(wtrip_eco, wtrip_fast, fast);
  iq = blend(iq_eco, iq_fast, fast);

  // 1 once the current into IBIAS passes its release share, 0 without it
  biased = level(V(IBIAS, GND) / (rbias * ibias_nominal), release_share, hold_width);

  // divider on sense, and the resistor that joins sense to vout inside the macro
  I(SENSE, GND) <+ V(SENSE, GND) / rdivider;
  I(VOUT, SENSE) <+ V(VOUT, SENSE) / rsense;

  // ota: u is the output's distance below vin, which falls as fb rises
  vd = ratio * V(SENSE, GND) - V(VREF, GND);
  u = V(VIN, ota);
  drive = tanh(gm * (vd - vos) / imax);

  // the input pair's share of the tail reaches the output through mirrors that lag it by tmirror
  I(mirror, GND) <+ V(mirror, GND) - drive;
  I(mirror, GND) <+ ddt(tmirror * V(mirror, GND));

  // output source from vin, which leaves saturation as the output nears vin, and output sink to gnd
  I(VIN, ota) <+ 0.5 * imax * (1 + V(mirror, GND)) * tanh(u / vtop) / tanh(ubal / vtop);
  I(ota, GND) <+ 0.5 * imax * (1 - V(mirror, GND));

  // output conductances to vin and to gnd, balanced at ubal below the card's supply
  I(ota, VIN) <+ gout_vin * (V(ota, VIN) + ubal);
  I(ota, GND) <+ gout_gnd * (V(ota, GND) - (vsupply - ubal));
  I(ota, VIN) <+ ddt(cout * V(ota, VIN));

  // output swing
  // the soft clamps stay below a nanoamp inside the range, so they move no regulated figure
  I(ota, VIN) <+ softplus(swing_top - u, vclamp) / rclamp;
  I(GND, ota) <+ softplus(swing_bottom - V(ota, GND), vclamp) / rclamp;

  // follower: target is the gate's distance below vin that it settles at
  target = uref - shift + follow * (u - uref);

  // pull-up by its current source, which runs out of drop as the gate nears vin
  I(VIN, gate) <+ ipull * tanh(V(VIN, gate) / vdrop);

  // follower pull-down, exponential in the gate's distance from its target as in weak inversion. the
  // target holds the pull-up's drop, so the gate settles on the block's own level and stays below vin
  I(gate, GND) <+ ipull * limexp(gf * (V(gate, VIN) + target) / ipull);

  // a teraohm to vin keeps the gate's row of the matrix alive when follower and source are both off
  I(gate, VIN) <+ V(gate, VIN) / 1T;

  // gate capacitance: pass device to vin and vout, follower and wiring to gnd
  I(gate, VIN) <+ ddt(cgs * V(gate, VIN));
  I(gate, VOUT) <+ ddt(cgd * V(gate, VOUT));
  I(gate, GND) <+ ddt(cgate * V(gate, GND));

  // pass device
  // channel-length modulation acts on |vsd|, so that a reversed device cannot turn its current round
  vsg = V(VIN, gate);
  vsd = V(VIN, VOUT);
  forward = ln(1 + limexp((vsg - vth) / (2 * slope * ut)));
  reverse = ln(1 + limexp((vsg - vth - slope * vsd) / (2 * slope * ut)));
  I(VIN, VOUT) <+ ispec * (forward * forward - reverse * reverse) * (1 + lambda * sqrt(vsd * vsd + 1e-4));

  // output sink: on once the ota output rises within utrip of vin, off with the output at gnd
  I(VOUT, GND) <+ isink / (1 + limexp((u - utrip) / wtrip)) * tanh(V(VOUT, GND) / vsink);

  // bias clamp: the ota output and the gate held at vin until the bias arrives, as the
  // transistors' switches do, so the biased ota then pulls its output down from vin
  I(VIN, ota) <+ (1 - biased) * V(VIN, ota) / rhold;
  I(VIN, gate) <+ (1 - biased) * V(VIN, gate) / rhold;

  // quiescent current of bias, ota and follower, and the bias pin
  I(VIN, GND) <+ iq;
  I(IBIAS, GND) <+ V(IBIAS, GND) / rbias;
end

endmodule
