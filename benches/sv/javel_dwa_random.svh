// ------------------------------------------------------------------------------
// javel_dwa_random.svh   Xorshift code source of the pointer benches
// ------------------------------------------------------------------------------

// Included inside a bench module that declares logic [31:0] random_state.
function automatic logic [3:0] next_random();
  random_state ^= random_state << 13;
  random_state ^= random_state >> 17;
  random_state ^= random_state << 5;
  return 4'(random_state % 32'd16);
endfunction
