* a card
.model ls_va ledgersense_va
+ a0 = 1e6
+ vos = -2e-05
