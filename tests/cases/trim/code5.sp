* Sense-enable trim code
* Test input for the trim measures: code 5, TRIM2 and TRIM0 high.
.param trim2=1 trim1=0 trim0=1
