* The cells of bench transfer
* tiq_bank, extracted by Magic
* bias
* ldo
