* small stand-in for a corner library: section names only
.LIB mos_tt
.ENDL mos_tt
.LIB mos_tt_mismatch
.ENDL mos_tt_mismatch
