#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace ulldq {

class Json {
public:
    enum Kind { null, boolean, number, string, array, object };

    Kind kind = null;
    bool flag = false;
    double value = 0;
    std::string text;
    std::vector<Json> items;
    std::map<std::string, Json> members;

    static Json parse(const std::string& source, const std::string& where);
    static Json read_file(const std::string& path);

    bool has(const std::string& key) const;
    const Json& at(const std::string& key) const;   // throws naming the key
    const Json& at(std::size_t index) const;
    double as_number() const;
    const std::string& as_string() const;
    std::vector<double> as_numbers() const;

    std::string where;  // file and key path, for messages
};

}  // namespace ulldq
