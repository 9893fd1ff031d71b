* small stand-in for a corner library without mismatch
.LIB dio_tt
.ENDL dio_tt
