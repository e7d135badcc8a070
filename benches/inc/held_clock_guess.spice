* ------------------------------------------------------------------------------
* held_clock_guess.spice   First solution with the clock held low
* ------------------------------------------------------------------------------
* For decks whose clock source starts at {clock_held ? 1 : clock_start}. The
* power-up transient of analog_guess.spice sets the analog nodesets, so the
* transient's own operating point needs no gmin stepping. alterparam takes
* effect only at the next reset, so each is followed by one.

alterparam clock_held=1
reset
.include analog_guess.spice
alterparam clock_held=0
reset
