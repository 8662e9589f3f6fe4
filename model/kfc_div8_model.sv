// -----------------------------------------------------------------------------
// kfc_div8_model.sv   fitted ripple divider by eight with retimed state
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_div8_model #(
  parameter int START_SLOT = 0
) (
  input  logic       ph0,
  input  logic       ph4,
  output logic [2:0] st,
  output logic [2:0] sr,
  output logic       div_clk
);

  // ---------------------------------------------------------------------------
  // Fit file
  // ---------------------------------------------------------------------------

  real    fit [string];
  string  fit_path;

  function automatic real key(input string name);
    if (!fit.exists(name))
      $fatal(1, "kfc_div8_model: %s has no key %s", fit_path, name);
    return fit[name];
  endfunction

  function automatic bit is_number(input string word);
    foreach (word[i])
      if (!(word[i] inside {["0":"9"], "+", "-", ".", "e", "E"}))
        return 1'b0;
    return word.len() > 0;
  endfunction

  // $sscanf in Verilator gives -1 when a line ends before its format, so the
  // words are split here and each line must hold exactly a name and a number.
  task automatic read_fit();
    int    fd;
    int    line_number;
    int    fields;
    string line;
    string words [$];
    string word;
    real   value;

    if (!$value$plusargs("fit=%s", fit_path))
      $fatal(1, "kfc_div8_model: no +fit=PATH given");
    fd = $fopen(fit_path, "r");
    if (fd == 0)
      $fatal(1, "kfc_div8_model: cannot open %s", fit_path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      words.delete();
      word = "";
      foreach (line[i])
        if (line[i] inside {" ", "\t", "\n", "\r"}) begin
          if (word.len() > 0) words.push_back(word);
          word = "";
        end else
          word = {word, string'(line[i])};
      if (word.len() > 0) words.push_back(word);
      if (words.size() == 0 || words[0].substr(0, 0) == "#")
        continue;
      fields = words.size() == 2 && is_number(words[1]) ? $sscanf(words[1], "%f", value) : 0;
      if (fields != 1)
        $fatal(1, "kfc_div8_model: %s line %0d is not a name and a number", fit_path, line_number);
      if (fit.exists(words[0]))
        $fatal(1, "kfc_div8_model: %s sets %s twice", fit_path, words[0]);
      fit[words[0]] = value;
    end
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------------------
  // Delays
  // ---------------------------------------------------------------------------

  // Bit delays count from the ph0 edge, each later than the one before, so
  // the ripple of the 7 to 0 carry ends at st2_ps.
  real st0_ps;
  real st1_ps;
  real st2_ps;
  real sr_ps;
  real clk_ps;

  initial begin
    read_fit();
    st0_ps = key("div_st0_ps");
    st1_ps = key("div_st1_ps");
    st2_ps = key("div_st2_ps");
    sr_ps  = key("div_sr_ps");
    clk_ps = key("div_clk_ps");
    if (!(st0_ps > 0.0 && st1_ps >= st0_ps && st2_ps >= st1_ps && sr_ps > 0.0 && clk_ps > 0.0))
      $fatal(1, "kfc_div8_model: delays %g, %g, %g, %g, %g ps are not in ripple order",
             st0_ps, st1_ps, st2_ps, sr_ps, clk_ps);
  end

  // ---------------------------------------------------------------------------
  // Ripple count
  // ---------------------------------------------------------------------------

  int   mixed_retimes;
  logic rippling;

  initial begin
    mixed_retimes = 0;
    rippling      = 1'b0;
    st = 3'((START_SLOT / 8) % 8);
    sr = (START_SLOT % 8) >= 4 ? st : st - 3'd1;
    div_clk = sr[2];
  end

  // Edges at time zero come from the initial phases.
  always @(posedge ph0) if ($realtime > 0.0) begin
    logic [2:0] next;

    next     = st + 3'd1;
    rippling = 1'b1;
    #(st0_ps) st[0] = next[0];
    if (next[1] != st[1]) begin
      #(st1_ps - st0_ps) st[1] = next[1];
      if (next[2] != st[2]) begin
        #(st2_ps - st1_ps) st[2] = next[2];
      end
    end
    rippling = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Retimed state
  // ---------------------------------------------------------------------------

  // A ripple still running at ph4 means the ring is faster than the divider.
  always @(posedge ph4) if ($realtime > 0.0) begin
    logic [2:0] captured;

    if (rippling) begin
      mixed_retimes++;
      $error("kfc_div8_model: ph4 retimed a state that was still rippling");
    end
    captured = st;
    if (clk_ps <= sr_ps) begin
      #(clk_ps) div_clk = captured[2];
      #(sr_ps - clk_ps) sr = captured;
    end else begin
      #(sr_ps) sr = captured;
      #(clk_ps - sr_ps) div_clk = captured[2];
    end
  end

endmodule
