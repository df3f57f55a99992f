# Centre gain shift under an input offset

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set zero [measure::peak_gain_db [measure::read_wrdata [measure::data_path offset_zero.txt]]]
    foreach leg {ip in qp qn} {
        foreach sign {pos neg} {
            set name offset_${leg}_${sign}
            set gain [measure::peak_gain_db [measure::read_wrdata [measure::data_path $name.txt]]]
            measure::figure gain_shift_db [expr {$gain - $zero}]
            measure::figure ${name}_db [expr {$gain - $zero}]
        }
    }
}
