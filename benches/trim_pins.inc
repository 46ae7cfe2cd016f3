* ----------------------------------------------------------------------------
* Trim pins, two's complement code, driven through 1 kohm
* ----------------------------------------------------------------------------
* The code is a parameter so that a row can set it (at = {code = [...]}).
.param code = 0
Vtrim4 trim4_drive 0 {vdd*(floor((code+32*(code<0))/16) - 2*floor((code+32*(code<0))/32))}
Vtrim3 trim3_drive 0 {vdd*(floor((code+32*(code<0))/8) - 2*floor((code+32*(code<0))/16))}
Vtrim2 trim2_drive 0 {vdd*(floor((code+32*(code<0))/4) - 2*floor((code+32*(code<0))/8))}
Vtrim1 trim1_drive 0 {vdd*(floor((code+32*(code<0))/2) - 2*floor((code+32*(code<0))/4))}
Vtrim0 trim0_drive 0 {vdd*(floor((code+32*(code<0))/1) - 2*floor((code+32*(code<0))/2))}
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k
