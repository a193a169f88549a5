* rhigh_noise: thermal noise of a 1 kohm rhigh bridge arm at 27 C
.lib cornerRES.lib res_typ
.temp 27
vbias top 0 dc 0 ac 1
xarm top out 0 rhigh w=20u l=14.3u mm_ok=0
rsense out 0 1g

.control
set strict_errorhandling
optran 1 1 1 0 0 0
noise v(out) vbias lin 1 50k 50k
setplot noise1
let density_nv = 1e9 * onoise_spectrum
echo "density_nv = $&density_nv"
.endc
.end
