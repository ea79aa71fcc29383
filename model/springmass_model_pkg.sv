// Real-number model of one springmass conversion frame.
// Each side's summing node is a floating island whose charge is conserved from the moment the
// reset switch opens to the end of phase 3, so every phase is one linear solve of the island,
// gate and amplifier equations. The amplifier has finite DC gain and settles with one closed-loop
// time constant per phase, and seeded kT/C and sampled amplifier noise are added where the
// switches freeze them.

package springmass_model_pkg;

  localparam int P = 0;
  localparam int N = 1;

  // xorshift64* with Box-Muller, so the sequence depends on the seed only
  class seeded_normal;
    longint unsigned state;
    bit have_spare;
    real spare;

    function new(longint unsigned seed);
      state = (seed == 0) ? 64'h9E3779B97F4A7C15 : seed;
      have_spare = 0;
    endfunction

    function real uniform();
      longint unsigned mixed;
      state = state ^ (state >> 12);
      state = state ^ (state << 25);
      state = state ^ (state >> 27);
      mixed = state * 64'h2545F4914F6CDD1D;
      return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function real normal();
      real radius, angle;
      if (have_spare) begin
        have_spare = 0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 6.283185307179586 * uniform();
      spare = radius * $sin(angle);
      have_spare = 1;
      return radius * $cos(angle);
    endfunction
  endclass

  class springmass_frame;

    // bench and corner
    real vref;
    real kt;
    real cstatic;
    real cparasitic;

    // RNSF network as the block runs see it, per side
    real ci[2];       // output to summing node in phase 3
    real cni[2];      // output to summing node in phase 2
    real cnc[2];      // plate to plate
    real cnc_join[2]; // added to the island when plate b joins it
    real ccm[2];
    real cosa[2];
    real cnet2[2];    // island total in phase 2, gate held
    real cnet3[2];    // island total in phase 3 with RNSF off, gate held
    real cgate[2];

    // amplifier
    real a0;
    real tau2;
    real tau3;
    real sigma2;      // differential output noise sampled at the end of phase 2
    real sigma3;      // and at the end of phase 3

    // clock
    real t2;
    real t3;

    bit noisy;
    seeded_normal source;

    // last frame, for inspection
    real out2;
    real out3;

    function new(longint unsigned seed);
      source = new(seed);
      noisy = 0;
    endfunction

    function real ktc(real capacitance);
      return noisy ? source.normal() * $sqrt(kt * capacitance) : 0.0;
    endfunction

    function real sign(int side);
      return (side == P) ? 1.0 : -1.0;
    endfunction

    // Differential output that closes the loop: each gate settles at u = (r + cf y) / k, the
    // amplifier drives y = -a0 (u_p - u_n), and the outputs split y as +-y/2.
    function real closed_loop(real r[2], real cf[2], real k[2]);
      real offset, slope;
      offset = r[P] / k[P] - r[N] / k[N];
      slope = (cf[P] / k[P] + cf[N] / k[N]) / 2.0;
      return -a0 * offset / (1.0 + a0 * slope);
    endfunction

    // One frame. dc is each sensor side's change (p gets +dc), error the reset-reference error
    // held on each side during reset. Returns the differential output at the end of phase 3.
    function real convert(real dc, real error[2], bit rnsf);
      real csense[2], cfixed[2], creset[2], c2[2], c3[2], k2[2], k3[2];
      real qgate[2], ugate[2], qisland[2], qplate[2], r2[2], r3[2];
      real settled2, settled3, step3;

      for (int s = 0; s < 2; s++) begin
        csense[s] = cstatic + sign(s) * dc;
        c2[s] = csense[s] + cparasitic + cnet2[s];
        cfixed[s] = c2[s] - cosa[s];
        creset[s] = cfixed[s] + cosa[s] * cgate[s] / (cosa[s] + cgate[s]);
        c3[s] = csense[s] + cparasitic + cnet3[s] + (rnsf ? cnc_join[s] : 0.0);
        k2[s] = c2[s] * (cosa[s] + cgate[s]) / cosa[s] - cosa[s];
        k3[s] = c3[s] * (cosa[s] + cgate[s]) / cosa[s] - cosa[s];
      end

      // phase 1a: summing node at vref, the autozero switch opens on the gate
      for (int s = 0; s < 2; s++)
        qgate[s] = ktc(cosa[s] + cgate[s]);

      // phase 1b: summing node at vrst, the reset switch opens last
      for (int s = 0; s < 2; s++) begin
        ugate[s] = (qgate[s] + cosa[s] * error[s]) / (cosa[s] + cgate[s]);
        qisland[s] = cfixed[s] * error[s] + cosa[s] * (error[s] - ugate[s]) + ktc(creset[s]);
      end

      // phase 2: CNI from the summing node to its own output
      for (int s = 0; s < 2; s++)
        r2[s] = qisland[s] + c2[s] * qgate[s] / cosa[s];
      settled2 = closed_loop(r2, cni, k2);
      out2 = settled2 * (1.0 - $exp(-t2 / tau2)) + (noisy ? sigma2 * source.normal() : 0.0);

      // end of phase 2: CNC plate b leaves vref with the opposite output on plate a
      for (int s = 0; s < 2; s++)
        qplate[s] = rnsf ? sign(s) * cnc[s] * out2 / 2.0 + ktc(cnc[s]) : 0.0;

      // phase 3: rotor falls by vref, CCM rises by vref, CI to its own output
      for (int s = 0; s < 2; s++)
        r3[s] = qisland[s] + qplate[s] - (csense[s] - ccm[s]) * vref + c3[s] * qgate[s] / cosa[s];
      settled3 = closed_loop(r3, ci, k3);
      step3 = (out2 - settled3) * $exp(-t3 / tau3);
      out3 = settled3 + step3 + (noisy ? sigma3 * source.normal() : 0.0);
      return out3;
    endfunction

  endclass

endpackage
