// -----------------------------------------------------------------------------
// kfc_tdc_decode_tb.sv   sampled TDC words through the phase decoder
// -----------------------------------------------------------------------------

module kfc_tdc_decode_tb;

  logic [13:0] tdc;
  logic [9:0]  count_rise;
  logic [9:0]  count_fall;
  logic [15:0] phase;
  logic        bubble;

  string path;
  string line;
  string rest;
  int    file;
  int    read;
  int    words;
  int    word;
  int    rise;
  int    fall;

  kfc_phase_decoder decoder (
    .tdc        (tdc),
    .count_rise (count_rise),
    .count_fall (count_fall),
    .phase      (phase),
    .bubble     (bubble)
  );

  // Only hex digits and blanks, so that an x or a stray sign cannot read as 0
  function automatic bit plain(input string text);
    for (int k = 0; k < text.len(); k++)
      if (!(text[k] inside {["0":"9"], ["a":"f"], ["A":"F"], " ", "\t", "\n", "\r"}))
        return 1'b0;
    return 1'b1;
  endfunction

  // Each line holds the 14-bit word in hex and both counts in decimal. A line
  // that does not read as exactly that stops the run.
  initial begin
    if (!$value$plusargs("words=%s", path))
      $fatal(1, "no +words=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    words = 0;
    while ($fgets(line, file) != 0) begin
      read = plain(line) ? $sscanf(line, "%h %d %d", word, rise, fall) : 0;
      if (read == 3 && $sscanf(line, "%h %d %d %s", word, rise, fall, rest) == 4)
        read = 4;
      if (read != 3 || word > 16'h3fff || rise > 1023 || fall > 1023)
        $fatal(1, "line %0d of %s not read: %s", words + 1, path, line);
      tdc        = 14'(word);
      count_rise = 10'(rise);
      count_fall = 10'(fall);
      #1;
      $display("decoded %0d %0d %0d", words, phase, bubble);
      words = words + 1;
    end
    $fclose(file);
    if (words == 0)
      $fatal(1, "%s holds no word", path);
    $display("words %0d", words);
    $finish;
  end

endmodule
