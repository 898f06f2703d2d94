class latch_comp_model;

  // trip point at trim 0, its change per trim unit (signed) and the half unit in trim units
  real offset;
  real lsb;
  real half_unit;

  // input-referred noise, an estimate from .noise
  real noise_rms;

  function real trip(int trim, bit half);
    return offset + lsb * (real'(trim) + (half ? half_unit : 0.0));
  endfunction

  function bit decide(real vin, int trim, bit half, real noise);
    return vin + noise > trip(trim, half);
  endfunction

endclass
