// -----------------------------------------------------------------------------
// kfc_logic_measure.sv   phase spread and hop excursion of logged cycles
// -----------------------------------------------------------------------------

package kfc_logic_measure;

  // Largest minus smallest of the last cycles of a phase log
  function automatic real spread(input real phase_log [$], input int cycles);
    real lowest;
    real highest;
    int  first;

    first   = phase_log.size() - cycles;
    first   = first < 0 ? 0 : first;
    lowest  = phase_log[first];
    highest = phase_log[first];
    for (int k = first; k < phase_log.size(); k++) begin
      lowest  = phase_log[k] < lowest  ? phase_log[k] : lowest;
      highest = phase_log[k] > highest ? phase_log[k] : highest;
    end
    return highest - lowest;
  endfunction

  // Every change of the coarse code from cycle from + 32 on is a hop. Its
  // excursion is the largest distance of the phase over the window that
  // starts with the hop from the mean of the 32 cycles before it.
  function automatic void hop_excursions(input real phase_log [$], input int coarse_log [$], input int from,
                                         input int window, output int hops, output real worst,
                                         output string list);
    real baseline;
    real largest;
    real distance;

    hops  = 0;
    worst = 0.0;
    list  = "";
    for (int k = from + 32; k < coarse_log.size() && k < phase_log.size(); k++)
      if (coarse_log[k] != coarse_log[k - 1]) begin
        hops++;
        baseline = 0.0;
        largest  = 0.0;
        for (int j = k - 32; j < k; j++)
          baseline = baseline + phase_log[j] / 32.0;
        for (int j = k; j < k + window && j < phase_log.size(); j++) begin
          distance = phase_log[j] > baseline ? phase_log[j] - baseline : baseline - phase_log[j];
          largest  = distance > largest ? distance : largest;
        end
        worst = largest > worst ? largest : worst;
        list  = {list, list.len() > 0 ? " " : "", $sformatf("%0d>%0d:%.1f", coarse_log[k - 1], coarse_log[k], largest)};
      end
  endfunction

endpackage
