* Held Cex code

* chosen once at tt and held at every corner
.param cex_code=2

* bit levels of the code, 0 or 1
.param cex_bit0={floor(cex_code) - 2*floor(cex_code/2)}
.param cex_bit1={floor(cex_code/2) - 2*floor(cex_code/4)}
.param cex_bit2={floor(cex_code/4) - 2*floor(cex_code/8)}

* held code of the 868 MHz band, read by its own bench alone
* Code 1 rather than 2 gives 0.1 dB more S21 and 0.03 dB less NF at the same centring of the input, and
* keeps one bank step below.
.param cex_code_868=1
