* The cells of bench sine
* tiq_bank, extracted by Magic
* bias
* ldo
