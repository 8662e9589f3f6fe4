// -----------------------------------------------------------------------------
// kfc_fit.sv   fit-file reader of the block models
// -----------------------------------------------------------------------------

package kfc_fit_pkg;

  class fit_file;

    string owner;
    string path;
    real   values [string];

    function new(input string owner);
      this.owner = owner;
    endfunction

    function bit has(input string name);
      return values.exists(name);
    endfunction

    function real key(input string name);
      if (!values.exists(name))
        $fatal(1, "%s: %s has no key %s", owner, path, name);
      return values[name];
    endfunction

    static function bit is_number(input string word);
      foreach (word[i])
        if (!(word[i] inside {["0":"9"], "+", "-", ".", "e", "E"}))
          return 1'b0;
      return word.len() > 0;
    endfunction

    // $sscanf in Verilator gives -1 when a line ends before its format, so the
    // words are split here and each line must hold exactly a name and a number.
    task read();
      int    fd;
      int    line_number;
      int    fields;
      string line;
      string words [$];
      string word;
      real   value;

      if (!$value$plusargs("fit=%s", path))
        $fatal(1, "%s: no +fit=PATH given", owner);
      fd = $fopen(path, "r");
      if (fd == 0)
        $fatal(1, "%s: cannot open %s", owner, path);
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
          $fatal(1, "%s: %s line %0d is not a name and a number", owner, path, line_number);
        if (values.exists(words[0]))
          $fatal(1, "%s: %s sets %s twice", owner, path, words[0]);
        values[words[0]] = value;
      end
      $fclose(fd);
    endtask

  endclass

endpackage
