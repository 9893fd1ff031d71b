* ============================================================================
* taps.spice -- static gain taps for benches without the logic
* ============================================================================
* gain is the setting, 5, 10, 20 or 40
.param gain=10

* one-hot, with complements
Vtap5   tap5    0  {dvdd*(gain==5)}
Vtap10  tap10   0  {dvdd*(gain==10)}
Vtap20  tap20   0  {dvdd*(gain==20)}
Vtap40  tap40   0  {dvdd*(gain==40)}
Vtapb5  tapb5   0  {dvdd*(gain!=5)}
Vtapb10 tapb10  0  {dvdd*(gain!=10)}
Vtapb20 tapb20  0  {dvdd*(gain!=20)}
Vtapb40 tapb40  0  {dvdd*(gain!=40)}
