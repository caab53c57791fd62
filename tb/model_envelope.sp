tinstart envelope model, wake-up from power-down
* the model card comes from the model bench's fit
vsupply vdd 0 {vdd}
ven enable 0 pwl(0 0 10n 0 10.1n {vdd})
ren enable en 1k
nmodel en dp dn envelope vdd 0 envelope_card

.control
tran 5p 100n 0 5p
write model_envelope.raw v(dp) v(dn) v(envelope) i(vsupply)
.endc

.end
