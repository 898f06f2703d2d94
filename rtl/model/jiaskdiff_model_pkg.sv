package jiaskdiff_model_pkg;

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  `include "gaussian_source.svh"
  `include "env_det_model.svh"
  `include "sc_diff_model.svh"
  `include "latch_comp_model.svh"

endpackage
