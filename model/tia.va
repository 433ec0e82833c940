// Behavioural model of the tia, one module a block, composed in tia_model.spice.
`include "constants.vams"
`include "disciplines.vams"

// BIAS AND SUPPLY
module tia_supply_va(vdd, vss, iref);
  inout vdd, vss, iref;
  electrical vdd, vss, iref;
  parameter real idd = 10m from [0:inf);         // supply current of the whole amplifier
  parameter real iref_nom = 100u from (0:inf);    // reference current that the level was taken at
  parameter real viref = 0.6 from (0:inf);        // reference pin level
  analog begin
    I(vdd, vss) <+ idd;
    I(iref, vss) <+ iref_nom * V(iref, vss) / viref;
  end
endmodule

// INPUT STAGE
// M1 is a two-port: gm1 from the input, ro1 from x1 back to the input.
module tia_input_va(ina, inb, x1a, x1b, vss);
  inout ina, inb, x1a, x1b, vss;
  electrical ina, inb, x1a, x1b, vss;
  parameter real vin = 0.3;                       // input level
  parameter real vx1 = 0.7;                       // x1 level
  parameter real ifb = 0;                         // DC current from the feedback network at these levels
  parameter real gm1 = 20m from (0:inf);
  parameter real ro1 = 1k from (0:inf);
  parameter real gs = 1m from [0:inf);            // sink conductance at the input
  parameter real r1 = 1k from (0:inf);            // load at x1: R1 with the injection source
  parameter real cin = 500f from [0:inf);         // input node, less the photodiode
  parameter real cx1 = 500f from [0:inf);         // x1 node, with the gain stage's gates
  parameter real c12 = 0 from [0:inf);            // input to x1
  parameter real tau1 = 0 from [0:inf);           // delay of gm1
  parameter real in_white = 0 from [0:inf);       // noise current at each input, A/rtHz
  parameter real in_rise = 0 from [0:inf);        // its part that grows with frequency, A/rtHz at 1 GHz
  real vina, vinb, vx1a, vx1b;
  analog begin
    vina = V(ina, vss) - vin;
    vinb = V(inb, vss) - vin;
    vx1a = V(x1a, vss) - vx1;
    vx1b = V(x1b, vss) - vx1;

    // M1
    I(x1a, ina) <+ -gm1 * vina + (vx1a - vina) / ro1;
    I(x1b, inb) <+ -gm1 * vinb + (vx1b - vinb) / ro1;
    I(x1a, vss) <+ gm1 * tau1 * ddt(V(ina, vss));
    I(x1b, vss) <+ gm1 * tau1 * ddt(V(inb, vss));
    I(ina, x1a) <+ c12 * ddt(V(ina, x1a));
    I(inb, x1b) <+ c12 * ddt(V(inb, x1b));

    // input nodes
    I(ina, vss) <+ ifb + gs * vina + cin * ddt(V(ina, vss));
    I(inb, vss) <+ ifb + gs * vinb + cin * ddt(V(inb, vss));
    I(ina, vss) <+ white_noise(in_white * in_white, "input");
    I(inb, vss) <+ white_noise(in_white * in_white, "input");
    I(ina, vss) <+ flicker_noise(in_rise * in_rise / 1e18, -2, "input_rise");
    I(inb, vss) <+ flicker_noise(in_rise * in_rise / 1e18, -2, "input_rise");

    // x1 nodes
    I(x1a, vss) <+ vx1a / r1 + cx1 * ddt(V(x1a, vss));
    I(x1b, vss) <+ vx1b / r1 + cx1 * ddt(V(x1b, vss));
  end
endmodule

// GAIN STAGE
// M2 draws gm2 from its cascode's source m2, which passes the current on to x2 after the pole fm2.
module tia_gain_va(x1a, x1b, x2a, x2b, vss);
  inout x1a, x1b, x2a, x2b, vss;
  electrical x1a, x1b, x2a, x2b, vss;
  electrical m2a, m2b;
  parameter real vx1 = 0.7;                       // x1 level
  parameter real vx2 = 0.9;                       // x2 level
  parameter real gm2 = 10m from (0:inf);          // transconductance to x2
  parameter real fm2 = 10G from (0:inf);          // pole of the cascode source
  parameter real r2 = 400 from (0:inf);           // load at x2: R2 with the cascode, less the follower
  parameter real cx2 = 100f from [0:inf);         // x2 node, less the follower
  analog begin
    // cascode sources
    I(m2a, vss) <+ gm2 * (V(x1a, vss) - vx1 + V(m2a, vss)) + gm2 / (`M_TWO_PI * fm2) * ddt(V(m2a, vss));
    I(m2b, vss) <+ gm2 * (V(x1b, vss) - vx1 + V(m2b, vss)) + gm2 / (`M_TWO_PI * fm2) * ddt(V(m2b, vss));

    // x2 nodes
    I(x2a, vss) <+ (V(x2a, vss) - vx2) / r2 + cx2 * ddt(V(x2a, vss)) - gm2 * V(m2a, vss);
    I(x2b, vss) <+ (V(x2b, vss) - vx2) / r2 + cx2 * ddt(V(x2b, vss)) - gm2 * V(m2b, vss);
  end
endmodule

// FOLLOWER
// M3 with its gate-source capacitance between x2 and the output, so the gain stage sees its bootstrapping.
module tia_follower_va(x2a, x2b, outa, outb, vss);
  inout x2a, x2b, outa, outb, vss;
  electrical x2a, x2b, outa, outb, vss;
  parameter real vx2 = 0.9;                       // x2 level
  parameter real vout = 0.3;                      // output level, unloaded
  parameter real gm3 = 30m from (0:inf);
  parameter real tau3 = 0 from [0:inf);           // delay of gm3
  parameter real r3 = 30 from (0:inf);            // output resistance with the sink, less the loads
  parameter real cout = 100f from [0:inf);        // output node, less the loads
  parameter real cgs3 = 0 from [0:inf);
  parameter real cgd3 = 0 from [0:inf);           // gate to the supply
  analog begin
    I(outa, vss) <+ (V(outa, vss) - vout) / r3 + cout * ddt(V(outa, vss))
                    - gm3 * (V(x2a, vss) - vx2) + gm3 * tau3 * ddt(V(x2a, vss));
    I(outb, vss) <+ (V(outb, vss) - vout) / r3 + cout * ddt(V(outb, vss))
                    - gm3 * (V(x2b, vss) - vx2) + gm3 * tau3 * ddt(V(x2b, vss));
    I(x2a, outa) <+ cgs3 * ddt(V(x2a, outa));
    I(x2b, outb) <+ cgs3 * ddt(V(x2b, outb));
    I(x2a, vss) <+ cgd3 * ddt(V(x2a, vss));
    I(x2b, vss) <+ cgd3 * ddt(V(x2b, vss));
  end
endmodule

// FEEDBACK NETWORK
// RF and CF, with the resistors' capacitance to the substrate split between their ends.
module tia_feedback_va(fba, fbb, ina, inb, vss);
  inout fba, fbb, ina, inb, vss;
  electrical fba, fbb, ina, inb, vss;
  parameter real rf = 800 from (0:inf);
  parameter real cf = 100f from [0:inf);
  parameter real cfb = 0 from [0:inf);            // at the feedback pin
  parameter real cfin = 0 from [0:inf);           // at the input
  analog begin
    I(fba, ina) <+ V(fba, ina) / rf + cf * ddt(V(fba, ina));
    I(fbb, inb) <+ V(fbb, inb) / rf + cf * ddt(V(fbb, inb));
    I(fba, vss) <+ cfb * ddt(V(fba, vss));
    I(fbb, vss) <+ cfb * ddt(V(fbb, vss));
    I(ina, vss) <+ cfin * ddt(V(ina, vss));
    I(inb, vss) <+ cfin * ddt(V(inb, vss));
  end
endmodule

// OFFSET LOOP
// The integrator levels ia and ib are pins, so that a block bench can hold them as it holds the
// transistors' nodes. The pair's current reaches the converter nodes pa and pb, which sit rz above
// the integrator capacitors, so the loop has the integrator's zero. The trim current is a table of
// (level, current, slope) knots joined by cubic Hermite pieces, so gm_t follows the trim current,
// and it follows pa through the trim pole, measured at idle, 250 uA and 1 mA.
module tia_ocl_va(outa, outb, ina, inb, ia, ib, ocl_en, imon, vdd, vss);
  inout outa, outb, ina, inb, ia, ib, ocl_en, imon, vdd, vss;
  electrical outa, outb, ina, inb, ia, ib, ocl_en, imon, vdd, vss;
  electrical sa, sb, pa, pb, qa, qb, dq, ma, mb, la, lb;
  parameter real vin = 0.3;                       // input level of the block bench
  parameter real vi = 0.33;                       // integrator level at idle
  parameter real gmi = 500n from (0:inf);         // sense pair, difference current per volt
  parameter real fs = 15M from (0:inf);           // sense pole
  parameter real tzs = 0;                         // time constant of the pair's zero, lagging when positive
  parameter real rz = 5k from (0:inf);            // integrator zero resistor, from pa to ia
  parameter real ci = 6p from (0:inf);            // integrator capacitance, each side
  parameter real go = 0 from [0:inf);             // integrator node conductance
  parameter real gcm = 1u from (0:inf);           // pull-downs per volt on the lower side
  parameter real dsel = 5m from (0:inf);          // width of the selector's soft minimum
  parameter real fcm = 500k from (0:inf);         // pole of the pull-downs' gate
  parameter real tv0 = 0.33;
  parameter real ti0 = 10u from (0:inf);          // idle trim current
  parameter real tg0 = 2m from (0:inf);
  parameter real tv1 = 0.34;
  parameter real ti1 = 60u from (0:inf);
  parameter real tg1 = 4m from (0:inf);
  parameter real tv2 = 0.38;
  parameter real ti2 = 250u from (0:inf);
  parameter real tg2 = 6m from (0:inf);
  parameter real tv3 = 0.42;
  parameter real ti3 = 600u from (0:inf);
  parameter real tg3 = 8m from (0:inf);
  parameter real tv4 = 0.47;
  parameter real ti4 = 1m from (0:inf);
  parameter real tg4 = 9m from (0:inf);
  parameter real tv5 = 0.57;
  parameter real ti5 = 2m from (0:inf);
  parameter real tg5 = 10m from (0:inf);
  parameter real fg0 = 2M from (0:inf);           // trim pole at the idle current
  parameter real fg2 = 3M from (0:inf);           // at 250 uA
  parameter real fg4 = 4M from (0:inf);           // at 1 mA
  parameter real lam = 0 from [0:inf);            // trim output conductance per ampere
  parameter real gdt = 0 from [0:inf);            // trim output conductance at no current
  parameter real cd = 0 from [0:inf);             // trim drains at the input
  parameter real cm = 0 from [0:inf);             // trim drains' Miller branch through the gate low-pass
  parameter real rm = 10k from (0:inf);
  parameter real cl = 0 from [0:inf);             // monitor's level diodes into the copy cascodes' gates
  parameter real rl = 10k from (0:inf);
  real vlow, ipull, ipair, trima, trimb, enable, tie, difference;

  analog function real segment;
    input v, va, ia, ga, vb, ib, gb;
    real v, va, ia, ga, vb, ib, gb, h, t;
    begin
      h = vb - va;
      t = (v - va) / h;
      segment = (2 * t * t * t - 3 * t * t + 1) * ia + (t * t * t - 2 * t * t + t) * h * ga
                + (3 * t * t - 2 * t * t * t) * ib + (t * t * t - t * t) * h * gb;
    end
  endfunction

  analog function real trim;
    input v, tv0, ti0, tg0, tv1, ti1, tg1, tv2, ti2, tg2, tv3, ti3, tg3, tv4, ti4, tg4, tv5, ti5, tg5;
    real v, tv0, ti0, tg0, tv1, ti1, tg1, tv2, ti2, tg2, tv3, ti3, tg3, tv4, ti4, tg4, tv5, ti5, tg5;
    begin
      if (v < tv0)
        trim = ti0 * exp(tg0 / ti0 * (v - tv0));
      else if (v < tv1)
        trim = segment(v, tv0, ti0, tg0, tv1, ti1, tg1);
      else if (v < tv2)
        trim = segment(v, tv1, ti1, tg1, tv2, ti2, tg2);
      else if (v < tv3)
        trim = segment(v, tv2, ti2, tg2, tv3, ti3, tg3);
      else if (v < tv4)
        trim = segment(v, tv3, ti3, tg3, tv4, ti4, tg4);
      else if (v < tv5)
        trim = segment(v, tv4, ti4, tg4, tv5, ti5, tg5);
      else
        trim = ti5 + tg5 * (v - tv5);
    end
  endfunction

  // linear in the trim current between the three measured levels, held beyond them
  analog function real pole;
    input i, i0, f0, i2, f2, i4, f4;
    real i, i0, f0, i2, f2, i4, f4;
    begin
      if (i < i0)
        pole = f0;
      else if (i < i2)
        pole = f0 + (f2 - f0) * (i - i0) / (i2 - i0);
      else if (i < i4)
        pole = f2 + (f4 - f2) * (i - i2) / (i4 - i2);
      else
        pole = f4;
    end
  endfunction

  analog begin
    // sense low-pass, which does not load the outputs
    I(sa, vss) <+ V(sa, vss) - V(outa, vss) + ddt(V(sa, vss)) / (`M_TWO_PI * fs);
    I(sb, vss) <+ V(sb, vss) - V(outb, vss) + ddt(V(sb, vss)) / (`M_TWO_PI * fs);

    // integrator: the pair into pa and pb, rz down to the capacitors
    ipair = 0.5 * gmi * (V(sa, sb) - tzs * ddt(V(sa, sb)));
    I(pa, vss) <+ ipair;
    I(pb, vss) <+ -ipair;
    I(pa, ia) <+ V(pa, ia) / rz;
    I(pb, ib) <+ V(pb, ib) / rz;

    // pull-downs, held by the lower converter gate through the pole of their own gate dq
    vlow = 0.5 * (V(pa, vss) + V(pb, vss) - sqrt(V(pa, pb) * V(pa, pb) + dsel * dsel));
    I(dq, vss) <+ 1n * (`M_TWO_PI * fcm * (V(dq, vss) - vlow) + ddt(V(dq, vss)));
    ipull = gcm * (V(dq, vss) - vi + 0.5 * dsel);
    I(ia, vss) <+ go * (V(ia, vss) - vi) + ci * ddt(V(ia, vss)) + ipull;
    I(ib, vss) <+ go * (V(ib, vss) - vi) + ci * ddt(V(ib, vss)) + ipull;

    // low ocl_en shorts the integrator nodes
    enable = 0.5 * (1 + tanh((V(ocl_en, vss) - 0.5 * V(vdd, vss)) / 50m));
    I(ia, ib) <+ (1 - enable) * 1m * V(ia, ib);

    // trim pole: qa and qb follow pa and pb, in volts of the table's level; low ocl_en ties the
    // trim gates, so both follow the mean of pa and pb
    tie = 0.5 * (1 - enable) * V(pa, pb);
    trima = trim(V(qa, vss), tv0, ti0, tg0, tv1, ti1, tg1, tv2, ti2, tg2, tv3, ti3, tg3, tv4, ti4, tg4, tv5, ti5, tg5);
    trimb = trim(V(qb, vss), tv0, ti0, tg0, tv1, ti1, tg1, tv2, ti2, tg2, tv3, ti3, tg3, tv4, ti4, tg4, tv5, ti5, tg5);
    I(qa, vss) <+ 1n * (`M_TWO_PI * pole(trima, ti0, fg0, ti2, fg2, ti4, fg4) * (V(qa, pa) + tie) + ddt(V(qa, vss)));
    I(qb, vss) <+ 1n * (`M_TWO_PI * pole(trimb, ti0, fg0, ti2, fg2, ti4, fg4) * (V(qb, pb) - tie) + ddt(V(qb, vss)));

    // trim sinks and what else the loop hangs on the inputs
    I(ina, vss) <+ trima * (1 + lam * (V(ina, vss) - vin)) + gdt * (V(ina, vss) - vin) + cd * ddt(V(ina, vss));
    I(inb, vss) <+ trimb * (1 + lam * (V(inb, vss) - vin)) + gdt * (V(inb, vss) - vin) + cd * ddt(V(inb, vss));
    I(ina, ma) <+ V(ina, ma) / rm;
    I(inb, mb) <+ V(inb, mb) / rm;
    I(ma, vss) <+ cm * ddt(V(ma, vss));
    I(mb, vss) <+ cm * ddt(V(mb, vss));
    I(ina, la) <+ V(ina, la) / rl;
    I(inb, lb) <+ V(inb, lb) / rl;
    I(la, vss) <+ cl * ddt(V(la, vss));
    I(lb, vss) <+ cl * ddt(V(lb, vss));

    // monitor, a tenth of the trim difference whichever side carries it
    difference = trima - trimb;
    I(vdd, imon) <+ 0.1 * (sqrt(difference * difference + 1e-18) - 1n);
  end
endmodule
