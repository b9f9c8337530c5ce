* ============================================================================
* word_loads.sp  Output loads of the converter word
* ============================================================================

cl9    d9     0  10f
cl8    d8     0  10f
cl7    d7     0  10f
cl6    d6     0  10f
cl5    d5     0  10f
cl4    d4     0  10f
cl3    d3     0  10f
cl2    d2     0  10f
cl1    d1     0  10f
cl0    d0     0  10f
clv    valid  0  10f
