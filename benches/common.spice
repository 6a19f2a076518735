* Avelyn bench common part: the supply, references and code (supply.spice) and the resonators.
* Included by every bench of the whole circuit.
.include supply.spice
XRA ra_p ra_n resonator_a
XRB rb_p rb_n resonator_b
