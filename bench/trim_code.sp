* Sense-enable trim code
* Code 2, chosen at tt from the hold and pattern benches. The production trim search will rewrite this file.
.param trim2=0 trim1=1 trim0=0
