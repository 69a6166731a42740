* nothing
.model ls_va ledgersense_va
