* ============================================================================
* cornerMOShv.lib -- section names of a corner library, for tests
* ============================================================================
.LIB mos_tt
.ENDL mos_tt
.LIB mos_tt_mismatch
.ENDL mos_tt_mismatch
