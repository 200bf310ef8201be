* The cells of bench power
* tiq_bank, extracted by Magic
* bias
* ldo
