* top level whose comparator is wired under other net names
.subckt namur_lowpass ca cb strobe cmp_p cmp_n vdd vss
xcompare  cb ca strobe cmp_p cmp_n vdd vss                 comparator
.ends namur_lowpass
