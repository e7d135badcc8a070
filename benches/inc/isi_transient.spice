* ------------------------------------------------------------------------------
* isi_transient.spice   Tolerance and steps of the isi transient
* ------------------------------------------------------------------------------
* The isi figure is a difference of charges near 1e-4 of a unit's, so
* Newton's tolerance is tightened tenfold and steps are held to 2 ns. A deck
* that includes this runs the transient with run in its control section.

.options reltol=1e-4
.tran 1n 7.1u 0 2n
