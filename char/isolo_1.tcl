kilmaj::describe isolo_1 {
    inputs {A SLEEP_B}
    outputs {X {A&SLEEP_B}}
    attributes {is_isolation_cell true}
    pin_attributes {
        A {isolation_cell_data_pin true}
        SLEEP_B {isolation_cell_enable_pin true}
    }
}
