* Sense-enable trim code
* Code 3, chosen at tt. The production trim search will rewrite this file.
.param trim2=0 trim1=1 trim0=1
