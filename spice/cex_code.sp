* Held Cex code

* chosen once at tt and held at every corner
.param cex_code=2

* bit levels of the code, 0 or 1
.param cex_bit0={floor(cex_code) - 2*floor(cex_code/2)}
.param cex_bit1={floor(cex_code/2) - 2*floor(cex_code/4)}
.param cex_bit2={floor(cex_code/4) - 2*floor(cex_code/8)}
