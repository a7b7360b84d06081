namespace eval whet {
    namespace eval gamma {}

    proc gamma::call {} {
        set record [alpha::make]
        dict with record weight {}
        return $record
    }
}
