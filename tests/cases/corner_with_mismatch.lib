.LIB cap_typ
.ENDL cap_typ
.LIB cap_typ_mismatch
.ENDL cap_typ_mismatch
