magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string GDS_FILE /etc/passwd
string GDS_START 0
string GDS_END 100
<< end >>
