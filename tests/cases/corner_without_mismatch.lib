.LIB dio_tt
.ENDL dio_tt
