* ============================================================================
* controls.spice -- static logic levels for benches without the logic
* ============================================================================
* code is the signed trim code, -63 to 63; mode is 0 normal, 1 reset, 2 integrate
.param code=0 mode=0 half=0 clock=0
.param magnitude={abs(code)}

* trim code
Vtrim5  trim5   0  {dvdd*(floor(magnitude/32)-2*floor(magnitude/64))}
Vtrim4  trim4   0  {dvdd*(floor(magnitude/16)-2*floor(magnitude/32))}
Vtrim3  trim3   0  {dvdd*(floor(magnitude/8)-2*floor(magnitude/16))}
Vtrim2  trim2   0  {dvdd*(floor(magnitude/4)-2*floor(magnitude/8))}
Vtrim1  trim1   0  {dvdd*(floor(magnitude/2)-2*floor(magnitude/4))}
Vtrim0  trim0   0  {dvdd*(magnitude-2*floor(magnitude/2))}
Vtrimb5 trimb5  0  {dvdd*(1-floor(magnitude/32)+2*floor(magnitude/64))}
Vtrimb4 trimb4  0  {dvdd*(1-floor(magnitude/16)+2*floor(magnitude/32))}
Vtrimb3 trimb3  0  {dvdd*(1-floor(magnitude/8)+2*floor(magnitude/16))}
Vtrimb2 trimb2  0  {dvdd*(1-floor(magnitude/4)+2*floor(magnitude/8))}
Vtrimb1 trimb1  0  {dvdd*(1-floor(magnitude/2)+2*floor(magnitude/4))}
Vtrimb0 trimb0  0  {dvdd*(1-magnitude+2*floor(magnitude/2))}

* sign and half unit, a positive code trims OUT down
Vsign   sign    0  {dvdd*(code>0)}
Vsignb  signb   0  {dvdd*(code<=0)}
Vhalf   half    0  {dvdd*half}
Vhalfb  halfb   0  {dvdd*(1-half)}

* mode switches
Vnorm   norm    0  {dvdd*(mode==0)}
Vnormb  normb   0  {dvdd*(mode!=0)}
Vshort  short   0  {dvdd*(mode==2)}
Vshortb shortb  0  {dvdd*(mode!=2)}
Vrst    rst     0  {dvdd*(mode==1)}
Vrstb   rstb    0  {dvdd*(mode!=1)}

* comparator clock, held
Vclk    cmpclk  0  {dvdd*clock}
Vclkb   cmpclkb 0  {dvdd*(1-clock)}

