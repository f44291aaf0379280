* Schematics of every leaf
* signoff drops the copy of each block that a configuration lists, so a deck
* run for one drawn leaf still finds the others here.
.include circuits/bjt_core.sp
.include circuits/core_mirror.sp
.include circuits/ota_ptat.sp
.include circuits/ctat_branch.sp
.include circuits/ota_ctat.sp
.include circuits/bias.sp
.include circuits/startup.sp
.include circuits/output_bank.sp
.include circuits/test_mux.sp
