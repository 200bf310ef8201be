* The cells of bench psrr
* tiq_bank
* bias
* ldo
