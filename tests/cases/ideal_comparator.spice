* ideal_comparator: threshold model of the comparator's ports for deck tests
* CMP follows the input without sampling, so only decks that read CMP at
* settled times can use it
.subckt comparator TAP VREF SAMPLE IBIAS CMP VDD VSS params: offset=0
RBIAS IBIAS VSS 1meg
BCMP CMP VSS V = V(VDD, VSS) * (V(TAP, VREF) < offset ? 1 : 0)
.ends comparator
