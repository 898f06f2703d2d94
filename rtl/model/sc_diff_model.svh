class sc_diff_model;

  // sampling capacitor, outer plate to ground, comparator-side node to ground
  real cs;
  real cplate;
  real cout;
  real vref;

  // comparator input at the strobe with venv still, with S_b held (calibration) and in reception
  real pedestal_hold;
  real pedestal_receive;

  real plate;
  real out;
  bit  plate_on;
  bit  out_held;
  bit  held;

  function new();
    plate_on = 0;
    out_held = 1;
    held = 0;
  endfunction

  function real division();
    return cs / (cs + cout);
  endfunction

  // capacitance that the plate brings onto venv
  function real load();
    return out_held ? cplate + cs : cplate + cs * cout / (cs + cout);
  endfunction

  // plate moved to v by a connected node; a floating output follows through Cs
  function void move_plate(real v);
    if (!out_held) out = out + division() * (v - plate);
    plate = v;
  endfunction

  // S_c closing on a floating plate: the plate keeps its charge against Cs
  function void hold_output_floating();
    plate = plate + (vref - out) * cs / (cs + cplate);
    out = vref;
    out_held = 1;
  endfunction

  function real input_at_strobe();
    return out - vref + (held ? pedestal_hold : pedestal_receive);
  endfunction

endclass
