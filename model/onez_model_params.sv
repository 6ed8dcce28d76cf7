`timescale 1ns / 1ps

package onez_model_params;

  // names of the parameter file
  string stage_scalars[$] = '{"ratio", "offset", "memory", "noise", "held_noise", "hi_offset", "lo_offset"};
  string global_scalars[$] = '{"vthp", "vthn", "vrefp", "vcm", "vrefn", "seed"};
  string tables[$] = '{"overshoot"};
  string stages[$] = '{"a", "b"};

  string names[$];
  real firsts[$];
  real seconds[$];
  bit loaded = 0;
  integer seed;

  string scalar_names[$];
  string table_names[$];

  // a return from inside nested loops crashes vvp 13, so the lists are built first
  function automatic void list_names();
    for (int s = 0; s < stages.size(); s++) begin
      for (int n = 0; n < stage_scalars.size(); n++) scalar_names.push_back({stages[s], ".", stage_scalars[n]});
      for (int t = 0; t < tables.size(); t++) table_names.push_back({stages[s], ".", tables[t]});
    end
    for (int n = 0; n < global_scalars.size(); n++) scalar_names.push_back(global_scalars[n]);
  endfunction

  function automatic bit is_scalar(string name);
    foreach (scalar_names[i])
      if (scalar_names[i] == name) return 1;
    return 0;
  endfunction

  function automatic bit is_table(string name);
    foreach (table_names[i])
      if (table_names[i] == name) return 1;
    return 0;
  endfunction

  function automatic int count(string name);
    int found = 0;
    foreach (names[i])
      if (names[i] == name) found++;
    return found;
  endfunction

  // one finite number with nothing after it
  function automatic bit is_number(string token);
    string rest;
    real result;
    if ($sscanf(token, "%f%s", result, rest) != 1) return 0;
    return result - result == 0.0;
  endfunction

  function automatic real number(string token);
    real result;
    void'($sscanf(token, "%f", result));
    return result;
  endfunction

  function automatic void load();
    string file, line, name, first, second, extra;
    real a, b;
    int fd, fields, index;

    list_names();
    if (!$value$plusargs("params=%s", file)) $fatal(1, "model parameters: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", file);

    index = 0;
    while ($fgets(line, fd)) begin
      index++;
      name = "";
      fields = $sscanf(line, "%s %s %s %s", name, first, second, extra);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;

      if (is_scalar(name)) begin
        if (fields != 2 || !is_number(first))
          $fatal(1, "%s line %0d: '%s' takes one number", file, index, name);
        if (count(name) != 0) $fatal(1, "%s line %0d: '%s' given twice", file, index, name);
        a = number(first);
        b = 0.0;
      end else if (is_table(name)) begin
        if (fields != 3 || !is_number(first) || !is_number(second))
          $fatal(1, "%s line %0d: '%s' takes a level and a value", file, index, name);
        a = number(first);
        b = number(second);
        foreach (names[i])
          if (names[i] == name && firsts[i] >= a)
            $fatal(1, "%s line %0d: '%s' levels must rise", file, index, name);
      end else begin
        $fatal(1, "%s line %0d: unknown name '%s'", file, index, name);
      end
      names.push_back(name);
      firsts.push_back(a);
      seconds.push_back(b);
    end
    $fclose(fd);

    // every name present
    foreach (scalar_names[i])
      if (count(scalar_names[i]) == 0) $fatal(1, "%s: '%s' is missing", file, scalar_names[i]);
    foreach (table_names[i])
      if (count(table_names[i]) == 0) $fatal(1, "%s: '%s' is missing", file, table_names[i]);

    loaded = 1;
    seed = integer'(value("seed"));
    if (value("seed") != real'(seed)) $fatal(1, "%s: seed must be a whole number", file);
  endfunction

  function automatic real value(string name);
    if (!loaded) load();
    foreach (names[i])
      if (names[i] == name) return firsts[i];
    $fatal(1, "model parameters: no '%s'", name);
    return 0.0;
  endfunction

  function automatic int points(string name);
    if (!loaded) load();
    return count(name);
  endfunction

  // where the given point of a table is stored
  function automatic int entry(string name, int index);
    int found = 0;
    if (!loaded) load();
    foreach (names[i])
      if (names[i] == name && found++ == index) return i;
    $fatal(1, "model parameters: '%s' has no point %0d", name, index);
    return 0;
  endfunction

  function automatic real table_level(string name, int index);
    return firsts[entry(name, index)];
  endfunction

  function automatic real table_value(string name, int index);
    return seconds[entry(name, index)];
  endfunction

  // $dist_normal draws whole numbers, so the standard deviation is 1e6 and scaled back
  function automatic real normal();
    if (!loaded) load();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

endpackage
