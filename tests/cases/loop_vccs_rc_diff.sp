* Differential VCCS and RC loop for the two-sided Tian probe

* ==============================================================================
* loop_vccs_rc_diff.sp  Known-answer differential loop
* ==============================================================================

* Each half is the loop of loop_vccs_rc.sp, its VCCS driven by the difference
* of the two halves. Rx joins the q nodes, so the differential-mode half
* circuit sees rx/2 beside rq.

.param gm=1m rq=1meg cq=1p rs=10k cs=0.5p ca=2p rb=100k cb=1p rx=1meg

* ---- p half ------------------------------------------------------------------
G1p     qp  0   bp  bn  {gm/2}
Rqp     qp  0   {rq}
Cqp     qp  0   {cq}
Rsp     qp  ap  {rs}
Csp     qp  ap  {cs}
Cap     ap  0   {ca}
Rbp     bp  0   {rb}
Cbp     bp  0   {cb}

* ---- n half ------------------------------------------------------------------
G1n     qn  0   bn  bp  {gm/2}
Rqn     qn  0   {rq}
Cqn     qn  0   {cq}
Rsn     qn  an  {rs}
Csn     qn  an  {cs}
Can     an  0   {ca}
Rbn     bn  0   {rb}
Cbn     bn  0   {cb}

* ---- coupling ----------------------------------------------------------------
Rx      qp  qn  {rx}
