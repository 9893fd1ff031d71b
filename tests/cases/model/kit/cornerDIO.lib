* ============================================================================
* cornerDIO.lib -- a corner library without mismatch, for tests
* ============================================================================
.LIB dio_tt
.ENDL dio_tt
