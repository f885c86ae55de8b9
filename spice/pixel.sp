.subckt pixel PD SN COL FB RST TX SEL VSSA
* m_amp: 1.5u x 0.8u balances C_SN (about 4 fF) against 1/f area and g_m
xamp drain SN VSSA VSSA sg13_hv_nmos w=1.5u l=0.8u
* select: wide enough that its drop stays small at the column current
xsel COL SEL drain VSSA sg13_hv_nmos w=1u l=0.45u
* reset and transfer: minimum size for the least charge injection
xrst FB RST SN VSSA sg13_hv_nmos w=0.3u l=0.45u
xtx SN TX PD VSSA sg13_hv_nmos w=0.3u l=0.45u

* wiring of the sense node and the feedback path
xwsn SN VSSA cparasitic c=0.4f
xwfb SN drain cparasitic c=0.1f
.ends
