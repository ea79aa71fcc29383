// Runs the frame model for a number of frames and prints the phase-2 and phase-3 outputs.
// Every parameter comes in as a plusarg (SI units, per side where it ends in _p or _n), and a
// missing one stops the run, so the model never runs on a default.

module springmass_frames;
  import springmass_model_pkg::*;

  springmass_frame model;
  int frames;
  longint unsigned seed;
  real dc, step_dc, error[2];
  int rnsf, noise, missing;

  function automatic real need(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: plusarg +%s missing", name);
      missing++;
      return 0.0;
    end
    return value;
  endfunction

`define NEED_SIDES(field) \
    model.field[P] = need(`"field``_p`"); \
    model.field[N] = need(`"field``_n`");

  initial begin
    missing = 0;
    if (!$value$plusargs("frames=%d", frames)) begin
      $display("error: plusarg +frames missing");
      missing++;
    end
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("rnsf=%d", rnsf)) rnsf = 1;
    if (!$value$plusargs("noise=%d", noise)) noise = 0;

    model = new(seed);
    model.noisy = noise != 0;
    model.vref = need("vref");
    model.kt = need("kt");
    model.cstatic = need("cstatic");
    model.cparasitic = need("cparasitic");
    `NEED_SIDES(ci)
    `NEED_SIDES(cni)
    `NEED_SIDES(cnc)
    `NEED_SIDES(cnc_join)
    `NEED_SIDES(ccm)
    `NEED_SIDES(cosa)
    `NEED_SIDES(cnet2)
    `NEED_SIDES(cnet3)
    `NEED_SIDES(cgate)
    model.a0 = need("a0");
    model.tau2 = need("tau2");
    model.tau3 = need("tau3");
    model.sigma2 = need("sigma2");
    model.sigma3 = need("sigma3");
    model.t2 = need("t2");
    model.t3 = need("t3");

    // dc is held, or alternates +-step_dc from frame to frame when step_dc is given
    dc = need("dc");
    if (!$value$plusargs("step_dc=%f", step_dc)) step_dc = 0.0;
    error[P] = need("error_p");
    error[N] = need("error_n");

    if (missing > 0) $fatal(1, "%0d parameters missing", missing);

    for (int frame = 0; frame < frames; frame++) begin
      real frame_dc, out3;
      frame_dc = (step_dc == 0.0) ? dc : ((frame % 2 == 0) ? step_dc : -step_dc);
      out3 = model.convert(frame_dc, error, rnsf != 0);
      $display("frame %0d %.12e %.12e %.12e", frame, frame_dc, model.out2, out3);
    end
    $finish;
  end
endmodule
