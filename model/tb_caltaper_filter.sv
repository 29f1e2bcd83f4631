`timescale 1fs / 1fs

// Three tones into the filter model, v(rf) written over the measurement window
module tb_caltaper_filter;
  real step, centre, offset, voc, start, stop;
  string out;
  int fd;

  logic tick = 1'b0;
  real  source = 0.0;
  real  rf;

  caltaper_filter dut (.tick(tick), .source(source), .rf(rf));

  function automatic real tones(real t);
    localparam real TWO_PI = 6.283185307179586;
    return voc * ($sin(TWO_PI * (centre - offset) * t)
                  + $sin(TWO_PI * centre * t)
                  + $sin(TWO_PI * (centre + offset) * t));
  endfunction

  task automatic plusarg(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "tb_caltaper_filter: no +%s=NUMBER", name);
  endtask

  initial begin
    longint steps, first, count, half;

    plusarg("step", step);
    plusarg("centre", centre);
    plusarg("offset", offset);
    plusarg("voc", voc);
    plusarg("start", start);
    plusarg("stop", stop);
    if (!$value$plusargs("out=%s", out))
      $fatal(1, "tb_caltaper_filter: no +out=FILE");
    if (!(step >= 2e-15) || !(stop > start) || !(start >= 0.0))
      $fatal(1, "tb_caltaper_filter: step %g, window %g to %g s", step, start, stop);

    // time runs in whole fs, so the step is rounded to an even number of them
    half = longint'(step * 0.5e15);
    step = 2.0 * half * 1e-15;
    first = longint'($ceil(start / step));
    count = longint'($ceil(stop / step));

    fd = $fopen(out, "w");
    if (fd == 0)
      $fatal(1, "tb_caltaper_filter: cannot write %s", out);
    $fdisplay(fd, "time v(rf)");

    for (steps = 1; steps <= count; steps++) begin
      #(half) tick = 1'b0;
      source = tones(steps * step);
      #(half) tick = 1'b1;
      #0;
      if (steps >= first)
        $fdisplay(fd, "%.9e %.9e", steps * step, rf);
    end
    $fclose(fd);
    $finish;
  end
endmodule
