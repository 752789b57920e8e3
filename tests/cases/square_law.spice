* square-law MOS pair for the gm/ID tool tests (level 1, no body effect, LD=0)
.model nsq nmos level=1 vto=0.5 kp=200u lambda=0.02
.model psq pmos level=1 vto=-0.6 kp=80u lambda=0.02
