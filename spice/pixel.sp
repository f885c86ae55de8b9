.subckt pixel PD SN COL FB RST TX SEL VSSA
* m_amp: the gate is most of C_SN, and the 1/f noise in electrons grows as
* C_SN over the root of the gate area, so a small gate is the quieter one.
* 1.2u x 0.7u gives C_SN near 4.3 fF, C_fb near 0.55 fF and A near 11 at
* typical, and a hold time constant near 0.2 us at slow_cold.
xamp drain SN VSSA VSSA sg13_hv_nmos w=1.2u l=0.7u
* select: wide enough that its drop stays small at the column current
xsel COL SEL drain VSSA sg13_hv_nmos w=1u l=0.45u
* reset and transfer: minimum size for the least charge injection
xrst FB RST SN VSSA sg13_hv_nmos w=0.3u l=0.45u
xtx SN TX PD VSSA sg13_hv_nmos w=0.3u l=0.45u

* wiring of the sense node and the feedback path
xwsn SN VSSA cparasitic c=0.4f
xwfb SN drain cparasitic c=0.1f
.ends
