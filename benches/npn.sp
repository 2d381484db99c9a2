npn13G2 pair of gs_igen at its operating currents, -40 to 85 C

* Q1 (one unit) and Q2 (eight units) as drawn in gs_igen, each fed with the PTAT
* loop current, 0.2 uA at 27 C.
BI1 0 qa I = 0.2u*(temper+273.15)/300.15
BI2 0 qb I = 0.2u*(temper+273.15)/300.15
XQ1 qa qa 0 0 npn13G2 Nx=1 selft=0
XQ2a qb qb 0 0 npn13G2 Nx=1 selft=0
XQ2b qb qb 0 0 npn13G2 Nx=1 selft=0
XQ2c qb qb 0 0 npn13G2 Nx=1 selft=0
XQ2d qb qb 0 0 npn13G2 Nx=1 selft=0
XQ2e qb qb 0 0 npn13G2 Nx=1 selft=0
XQ2f qb qb 0 0 npn13G2 Nx=1 selft=0
XQ2g qb qb 0 0 npn13G2 Nx=1 selft=0
XQ2h qb qb 0 0 npn13G2 Nx=1 selft=0

.control
set noaskquit

dc temp -40 85 1
* nf of the npn13G2 card
let nf = 1.018
let celsius = "temp-sweep"
let tk = celsius + 273.15
let vt = 1.380649e-23*tk/1.602176634e-19
let dvbe = v(qa)-v(qb)
let err = abs(dvbe/(nf*vt*log(8))-1)*100
let dvbe_err_pct = vecmax(err)
* the same against nf(T) with the card's tnf = 1.5e-4 per K
let nft = nf*(1+1.5e-4*(celsius-27))
let dvbe_err_tnf_pct = vecmax(abs(dvbe/(nft*vt*log(8))-1)*100)
let n = length(celsius)
let vbe1_27_v = v(qa)[67]
let dvbe_dt_mv_k = (v(qa)[n-1]-v(qa)[0])/(celsius[n-1]-celsius[0])*1000
let vbe1_m40_v = v(qa)[0]
let vbe1_85_v = v(qa)[n-1]
let dvbe_27_mv = dvbe[67]*1000
echo "dvbe_err_pct = $&dvbe_err_pct"
echo "dvbe_err_tnf_pct = $&dvbe_err_tnf_pct"
echo "dvbe_dt_mv_k = $&dvbe_dt_mv_k"
echo "vbe1_27_v = $&vbe1_27_v"
echo "vbe1_m40_v = $&vbe1_m40_v"
echo "vbe1_85_v = $&vbe1_85_v"
echo "dvbe_27_mv = $&dvbe_27_mv"
.endc

.end
